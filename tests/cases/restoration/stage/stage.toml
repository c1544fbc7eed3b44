[pins]
A = "input"
B = "input"
Y = "output"
VDD = "power"
VSS = "ground"
