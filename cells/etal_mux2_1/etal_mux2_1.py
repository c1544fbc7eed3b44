cell("etal_mux2_1", sites=10)
nets("A0 A1 S X SN M XN")

# select inverter
nmos("N1", x=560, w=0.50, nets="VSS S SN")
pmos("P1", x=560, w=0.75, nets="VDD S SN")

# transmission gates, output node shared
nmos("N2", x=1650, w=0.50, nets="A0 SN M")
nmos("N3", x=2160, w=0.50, nets="M S A1")
pmos("P2", x=1650, w=0.75, nets="A0 S M")
pmos("P3", x=2160, w=0.75, nets="M SN A1")
share("N2", "N3")
share("P2", "P3")

# restoring buffer
nmos("N4", x=3180, w=0.50, nets="VSS M XN")
pmos("P4", x=3180, w=0.75, nets="VDD M XN")
nmos("N5", x=4200, w=0.74, nets="VSS XN X")
pmos("P5", x=4200, w=1.12, nets="VDD XN X")

# rails
strap("N1", "left", "rail")
strap("P1", "left", "rail")
strap("N4", "left", "rail")
strap("P4", "left", "rail")
strap("N5", "left", "rail")
strap("P5", "left", "rail")

# select, below the nmos row and into the channel
gate("N1", "P1")
gate("N1", BOTTOM)
poly("S", (560, BOTTOM), (750, BOTTOM))
contact("S", 750, BOTTOM)
metal("S", (750, BOTTOM), (2160, BOTTOM))
gate("N3", BOTTOM)
contact("S", 2160, BOTTOM)
poly("S", (560, HIGH), (1650, HIGH))
pin("S", 1200, BOTTOM)

# inverted select, in the channel and above the pmos row
strap("N1", "right", 2360)
contact("SN", 955, LOW_PAD)
poly("SN", (955, LOW_PAD), (955, LOW), (1650, LOW))
strap("P1", "right", TOP)
metal("SN", (815, TOP), (2160, TOP))
gate("P3", TOP)
contact("SN", 2160, TOP)

# data inputs
strap("N2", "left", 2360)
pin("A0", 1395, MID)
strap("N3", "right", 2360)
pin("A1", 2415, MID)

# mux node to the buffer
strap("N2", "right", 2360)
contact("M", 1975, MID)
poly("M", (1975, MID), (3180, MID))
gate("N4", "P4")

# buffer
strap("N4", "right", 2360)
metal("XN", (3435, MID), (3985, MID))
contact("XN", 3985, MID)
poly("XN", (3985, MID), (4200, MID))
gate("N5", "P5")
strap("N5", "right", 2130)
pin("X", 4455, MID)
