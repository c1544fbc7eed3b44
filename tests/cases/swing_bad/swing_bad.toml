[pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"
[function]
Y = "!A"
