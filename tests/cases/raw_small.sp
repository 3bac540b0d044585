Known-answer table for the binary reader: a divider inside a subcircuit, node names with '#'
V1 a 0 PWL(0 0 1n 1 2n 1)
R1 a b 1k
X1 b c half
.subckt half p q
R1 p n#1 1k
R2 n#1 q 1k
.ends half
R3 c 0 1k
.control
set num_threads=1
save v(a) v(b) v(x1.n#1) v(c)
tran 0.1n 2n
set filetype=binary
write raw_small.raw
.endc
.end
