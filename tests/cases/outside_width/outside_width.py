cell("outside_width", sites=4)
nets("A Y")

metal("Y", (1000, MID), (1925, MID))
