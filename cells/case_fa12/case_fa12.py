cell("case_fa12", sites=12)
nets("A B CI CO S BN1 BN2 X XN")

# channel heights
A_JOG = 1500
X_CUT = 1500
CI_RUN = 1600
B_RUN = 2000

# columns that pass a row outside any device
A_RISE = 530
X_DROP = 2800

# x mux nmos and both b inverters: x | a | bn1 | b | rail | b | bn2
nmos("N3", x=575, w=0.42, nets="X A BN1")
nmos("N1", x=1085, w=0.42, nets="BN1 B VSS")
nmos("N2", x=1595, w=0.42, nets="VSS B BN2")
share("N3", "N1")
share("N1", "N2")

# the inverters again and the xn mux pmos, one column to the right: bn1 | b | rail | b | bn2 | a | xn
pmos("P1", x=1085, w=0.42, nets="BN1 B VDD")
pmos("P2", x=1595, w=0.42, nets="VDD B BN2")
pmos("P4", x=2105, w=0.42, nets="BN2 A XN")
share("P1", "P2")
share("P2", "P4")

# xn mux nmos and s mux nmos: b | a | xn | ci | s
nmos("N4", x=3635, w=0.42, nets="B A XN")
nmos("N5", x=4145, w=0.42, nets="XN CI S")
share("N4", "N5")

# x mux pmos and s mux pmos: b | a | x | ci | s
pmos("P3", x=3635, w=0.42, nets="B A X")
pmos("P5", x=4145, w=0.42, nets="X CI S")
share("P3", "P5")

# co mux: ci or a | x | co
nmos("N6", x=5185, w=0.42, nets="CI X CO")
pmos("P6", x=5185, w=0.42, nets="A X CO")

# rails
strap("N1", "right", "rail")
strap("P1", "right", "rail")

# straight columns
gate("N1", "P1")
gate("N2", "P2")
gate("N4", "P3")
gate("N5", "P5")
gate("N6", "P6")
strap("N3", "right", 2700)
strap("N2", "right", 2700)
strap("N4", "left", 2700)

# x: under the nmos row from the x mux to the co mux gate, and down from the s mux node, which the
# b and s columns enclose, through the gap in the pmos row
strap("N3", "left", BOTTOM)
contact("X", 180, BOTTOM)
poly("X", (180, BOTTOM), (180, UNDER), (5185, UNDER))
gate("N6", UNDER)
strap("P3", "right", TOP)
metal("X", (3890, TOP), (X_DROP, TOP), (X_DROP, X_CUT))
contact("X", X_DROP, X_CUT)
poly("X", (X_DROP, X_CUT), (X_DROP, UNDER))

# xn: down through the gap in the nmos row and under it to the enclosed s mux node
strap("P4", "right", BOTTOM)
metal("XN", (2360, BOTTOM), (3890, BOTTOM))
strap("N4", "right", BOTTOM)

# a: up beside the pmos row and over it to every a gate and the co mux node
poly("A", (575, 1340), (575, A_JOG), (A_RISE, A_JOG), (A_RISE, OVER), (4700, OVER))
gate("P4", OVER)
gate("P3", OVER)
contact("A", 4700, TOP)
strap("P6", "left", TOP)

# b: across the channel from the inverter gates to the b column
poly("B", (1085, B_RUN), (3240, B_RUN))
contact("B", 3240, B_RUN)

# ci: under the s column to the co mux node
poly("CI", (4145, CI_RUN), (4790, CI_RUN))
contact("CI", 4790, CI_RUN)
strap("N6", "left", CI_RUN)

# s and co columns at wire width, so that the ci contact fits between them
metal("S", (4400, 950), (4400, 2830))
metal("CO", (5440, 950), (5440, 2830))

# pins
plate("A", 4250, 3170, 5150, 3380)
plate("B", 3300, 1300, 3800, 1510)
plate("CI", 4660, 1450, 5180, 1710)
plate("S", 3960, 2250, 4480, 2460)
plate("CO", 4660, 2000, 5670, 2210)
pin("A", 4665, 3275)
pin("B", 3550, 1405)
pin("CI", 4920, 1605)
pin("S", 4220, 2355)
pin("CO", 5515, 2105)
