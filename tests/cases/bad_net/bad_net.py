cell("bad_net", sites=4)
nets("A Y")

nmos("N1", x=560, w=0.50, nets="VSS A Z")
