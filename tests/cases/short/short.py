cell("short", sites=4)
nets("A Y")

metal("A", (400, MID), (1400, MID))
metal("Y", (1000, LOW), (1000, HIGH))
