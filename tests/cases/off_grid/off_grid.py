cell("off_grid", sites=4)
nets("A Y")

metal("Y", (1000, MID), (1502, MID))
