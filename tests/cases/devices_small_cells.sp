* cells of the device list known answer
.subckt buffer A Y VPWR VGND
X1 A mid VPWR VGND inverter
X2 mid Y VPWR VGND inverter
.ends buffer

.subckt inverter A Y VPWR VGND
* internal node named as in the kit's standard cells
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y a_27_47# VGND VGND sky130_fd_pr__nfet_01v8
+ w=420000u l=150000u
X2 a_27_47# A VGND VGND sky130_fd_pr__special_nfet_01v8 w=420000u l=150000u
.ends inverter
