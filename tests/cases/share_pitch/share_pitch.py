cell("share_pitch", sites=4)
nets("A B M Y")

# two equal devices contacted at their shared node must sit at the contacted pitch
nmos("N1", x=560, w=0.42, nets="VSS A M")
nmos("N2", x=1080, w=0.42, nets="M B Y")
share("N1", "N2")
