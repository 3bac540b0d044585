* Plumwell access-well clamp of one row, on while VDD is low

.subckt plumwell_wellclamp PON PWAT VRBB VDD

* The clamp sits with the power-on node's pull-down in one isolated p-well at VRBB, so its diffusions
* see no bias in standby. On the substrate each of them would be 0.3 V forward of VSS and draw about
* 96 pA at 105 C, 0.9 nW for the array. When the array is drawn, the natives must stand inside the
* deep n-well of this p-well.
XCA PWAT PON VRBB VRBB sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ access well under 0.3 V at ss, -40 C; at zero drive it leaks no more into VRBB in an access than a 1.5 um channel on the substrate

* share of the p-well's junction, a 2 um strip with 2.5 um of it per clamp
XDW VRBB VDD plumwell_pw2dn area=5 perim=5

.ends plumwell_wellclamp
