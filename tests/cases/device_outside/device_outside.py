cell("device_outside", sites=4)
nets("A Y")

nmos("N1", x=100, w=0.50, nets="VSS A Y")
