cell("empty_plate", sites=4)
nets("A")

plate("A", 600, 1500, 600, 1800)
