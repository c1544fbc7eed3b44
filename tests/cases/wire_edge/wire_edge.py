cell("wire_edge", sites=4)
nets("A Y")

metal("Y", (1000, MID), (1920, MID))
