cell("bad_device", sites=4)
nets("A Y")

nmos("N1", x=560, w=0.50, nets="VSS A Y")
strap("N1", "left", "rail")
strap("N2", "left", "rail")
