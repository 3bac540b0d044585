* Plumwell macro supplies, bias rails through 1 kOhm, trim, and the Q loads

.param vfbb=0.4 vrbb=-0.23 trim=0

* The simulator's reference node sits at the reverse rail and VSS 0.23 V above it, because the kit's
* well diode has a series resistance of about 3e-11 Ohm in ngspice and its current is resolved only to
* about 3 uA per volt of its anode. With the idle wells near the reference, the false current that would
* otherwise lift VRBB by some 40 mV through its 1 kOhm is gone.
Vvss vss 0 {-vrbb}

Vvdd vdd vss {vdd}
Vvddl vddl vss {vdd}
Vvfbb vfbb_src vss {vfbb}
Rvfbb vfbb_src vfbb 1k
Vvrbb vrbb_src vss {vrbb}
Rvrbb vrbb_src vrbb 1k
Vtrim trim_drive vss {trim*vdd}
Rtrim trim_drive TRIM 500

XMACRO CLK RSTN CEN WEN TRIM A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 vfbb vrbb vdd vddl vss plumwell_macro

* next stage on every Q: a register input and 100 um of wire
CQ0 Q0 vss 20f
CQ1 Q1 vss 20f
CQ2 Q2 vss 20f
CQ3 Q3 vss 20f
CQ4 Q4 vss 20f
CQ5 Q5 vss 20f
CQ6 Q6 vss 20f
CQ7 Q7 vss 20f
CQ8 Q8 vss 20f
CQ9 Q9 vss 20f
CQ10 Q10 vss 20f
CQ11 Q11 vss 20f
CQ12 Q12 vss 20f
CQ13 Q13 vss 20f
CQ14 Q14 vss 20f
CQ15 Q15 vss 20f
