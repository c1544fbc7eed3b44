cell("rail_short", sites=4)
nets("A Y")

metal("A", (1000, BOTTOM), (1000, 0))
