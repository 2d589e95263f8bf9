* pair, two devices and their wiring in the form of signoff extract, written for the extraction tests
.subckt pair A B VSS
X0 mid A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.12 ps=1.4 w=0.42 l=0.15
X1 VSS mid__label1xt0 B VSS sky130_fd_pr__nfet_01v8 ad=0.09 pd=1.1
+ as=0.11 ps=1.3 w=0.55 l=0.18
R0 mid mid__label1xt0 120.5
R1 B B__label2xt0 80
C0 mid VSS 1.5f
C1 mid__label1xt0 A 2e-16
C2 mid mid__label1xt0 3e-16
C3 B__label2xt0 VSS 4e-17
C4 B mid__label1xt0 0.25f
.ends pair
