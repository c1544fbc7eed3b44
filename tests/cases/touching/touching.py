cell("touching", sites=4)
nets("A B Y")

nmos("N1", x=560, w=0.50, nets="VSS A Y")
nmos("N2", x=1370, w=0.50, nets="Y B VSS")
