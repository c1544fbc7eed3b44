drive = 1
row = false
diffusion_inputs = ["A", "B", "CI"]
[pins]
A = "input"
B = "input"
CI = "input"
CO = "output"
S = "output"
VDD = "power"
VSS = "ground"
[function]
S = "A^B^CI"
CO = "(A&B)|(A&CI)|(B&CI)"
