* Plumwell sense amplifier timing, both polarities and hold
.param vdd=1.62
.temp -40
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../spice/plumwell_sense.sp
.csparam supply={vdd}

VDD VDD 0 {vdd}

* bitlines, 150 mV split each way, estimated bitline load
VBL BLS 0 PWL(0 {vdd} 4n {vdd} 4.08n {vdd-0.15} 6.5n {vdd-0.15} 6.58n {vdd} 8n {vdd} 8.08n {vdd} 11n {vdd})
VBLB BLBS 0 PWL(0 {vdd} 0.5n {vdd} 0.58n {vdd-0.15} 2.5n {vdd-0.15} 2.58n {vdd} 8n {vdd} 8.08n {vdd-0.15} 11n {vdd-0.15})
RBL BLS BL 2k
RBLB BLBS BLB 2k
CBL BL 0 50f
CBLB BLB 0 50f

* sense enable, three pulses
VSAE SAES 0 PWL(0 0 1n 0 1.08n {vdd} 2.5n {vdd} 2.58n 0 5n 0 5.08n {vdd} 6.5n {vdd} 6.58n 0 9n 0 9.08n {vdd} 10.5n {vdd} 10.58n 0)
RSAE SAES SAE 100

XS BL BLB SAE Q VDD 0 plumwell_sense
CQ Q 0 20f
.ic v(xs.qb)={vdd} v(xs.qt)=0

.control
set wr_singlescale
tran 2p 12n
let half = supply/2
meas tran t_sae1 when v(sae)=half rise=1
meas tran t_q1 when v(q)=half rise=1
meas tran t_sae2 when v(sae)=half rise=2
meas tran t_q0 when v(q)=half fall=1
meas tran t_sae3 when v(sae)=half rise=3
meas tran t_q3 when v(q)=half rise=2
meas tran q_hold1 find v(q) at=4.5n
meas tran q_hold0 find v(q) at=8.5n
meas tran q_hold3 find v(q) at=11.8n
meas tran bl_kick min v(bl) from=1n to=2.5n
meas tran q_sae_low find v(q) at=2.9n
meas tran q_sae integ i(vsae) from=0.95n to=1.9n
let c_sae = -1e15*q_sae/supply
let resolve_one = 1e9*(t_q1 - t_sae1)
let resolve_zero = 1e9*(t_q0 - t_sae2)
let resolve_again = 1e9*(t_q3 - t_sae3)
echo "resolve_q1_ns = $&resolve_one"
echo "resolve_q0_ns = $&resolve_zero"
echo "resolve_q1_second_ns = $&resolve_again"
echo "sae_input_ff = $&c_sae"
echo "q_held_high_v = $&q_hold1"
echo "q_held_low_v = $&q_hold0"
echo "q_end_high_v = $&q_hold3"
.endc
.end
