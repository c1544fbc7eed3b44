[pins]
A = "input"
B = "input"
CI = "input"
CO = "output"
S = "output"
VDD = "power"
VSS = "ground"
