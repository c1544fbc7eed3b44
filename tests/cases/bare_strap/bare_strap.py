cell("bare_strap", sites=4)
nets("A B Y M")

nmos("N1", x=560, w=0.42, nets="VSS A M")
nmos("N2", x=1070, w=0.42, nets="M B Y")
share("N1", "N2", contact=False)
strap("N1", "right", LOW)
