cell("above_rail", sites=4)
nets("A Y")

metal("Y", (1000, MID), (1000, 4005))
