* Plumwell power-on node, one per array

.subckt plumwell_poweron PON VDD VRBB VSS

* PON follows VDD through the capacitor while no thick device conducts, and the pull-down takes it to
* VRBB once VDD gives it gate drive. It draws nothing once PON is low. A larger capacitor puts its own
* displacement current on VRBB during the ramp.
XC1 VDD PON sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ PON at about 0.8 of VDD over the clamps' and keepers' gates
XMPD PON VDD VRBB VRBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ weak, so that PON stays up until the controllers hold the wells and the decoder the word lines

* pull-down's share of the clamps' p-well at VRBB
XDW VRBB VDD plumwell_pw2dn area=12 perim=14

.ends plumwell_poweron
