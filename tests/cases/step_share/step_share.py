cell("step_share", sites=5)
nets("A B M Y")

# a narrow series device beside an inverter-sized one, on both rows
nmos("N1", x=560, w=0.42, nets="M A VSS")
nmos("N2", x=1070, w=0.74, nets="VSS B Y")
pmos("P1", x=560, w=0.42, nets="M A VDD")
pmos("P2", x=1070, w=1.12, nets="VDD B Y")
share("N1", "N2")
share("P1", "P2")
strap("N1", "right", "rail")
strap("P1", "right", "rail")
