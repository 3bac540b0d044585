* Plumwell macro supplies, bias rails through 1 kOhm, trim, and the Q loads

.param trim=0

Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vdd}
Vvfbb vfbb_src 0 {vfbb}
Rvfbb vfbb_src vfbb 1k
Vvrbb vrbb_src 0 {vrbb}
Rvrbb vrbb_src vrbb 1k
Vtrim trim_drive 0 {trim*vdd}
Rtrim trim_drive TRIM 500

XMACRO CLK RSTN CEN WEN TRIM A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 vfbb vrbb vdd vddl 0 plumwell_macro

* next stage on every Q: a register input and 100 um of wire
CQ0 Q0 0 20f
CQ1 Q1 0 20f
CQ2 Q2 0 20f
CQ3 Q3 0 20f
CQ4 Q4 0 20f
CQ5 Q5 0 20f
CQ6 Q6 0 20f
CQ7 Q7 0 20f
CQ8 Q8 0 20f
CQ9 Q9 0 20f
CQ10 Q10 0 20f
CQ11 Q11 0 20f
CQ12 Q12 0 20f
CQ13 Q13 0 20f
CQ14 Q14 0 20f
CQ15 Q15 0 20f
