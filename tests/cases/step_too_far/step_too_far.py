cell("step_too_far", sites=5)
nets("A B Y")

# a narrow device may contact a node shared with a wider one up to where the diffusions stop overlapping
nmos("N1", x=560, w=0.42, nets="VSS A Y")
nmos("N2", x=1375, w=0.74, nets="Y B VSS")
share("N1", "N2")
