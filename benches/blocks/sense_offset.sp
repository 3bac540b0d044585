* Plumwell sense amplifier offset under mismatch, 30 amplifiers on one ramp
.param vdd=1.8
.temp 27
.option seed=11
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../spice/plumwell_sense.sp
.csparam supply={vdd}

* each amplifier gets its own bitline pair, so kickback stays local
.subckt offset_site BLS BLBS SAE Q VDD
RBL BLS BL 2k
RBLB BLBS BLB 2k
CBL BL 0 50f
CBLB BLB 0 50f
XS BL BLB SAE Q VDD 0 plumwell_sense
CQ Q 0 20f
.ends offset_site

VDD VDD 0 {vdd}

* differential ramp of 1 mV/ns from -60 mV to +60 mV around VDD-50 mV
VBL BLS 0 PWL(0 {vdd-0.08} 120n {vdd-0.02})
VBLB BLBS 0 PWL(0 {vdd-0.02} 120n {vdd-0.08})

* one decision every 2 ns, so each step moves the input by 2 mV
VSAE SAES 0 PULSE(0 {vdd} 0.5n 80p 80p 0.7n 2n)
RSAE SAES SAE 100

X1 BLS BLBS SAE Q1 VDD offset_site
X2 BLS BLBS SAE Q2 VDD offset_site
X3 BLS BLBS SAE Q3 VDD offset_site
X4 BLS BLBS SAE Q4 VDD offset_site
X5 BLS BLBS SAE Q5 VDD offset_site
X6 BLS BLBS SAE Q6 VDD offset_site
X7 BLS BLBS SAE Q7 VDD offset_site
X8 BLS BLBS SAE Q8 VDD offset_site
X9 BLS BLBS SAE Q9 VDD offset_site
X10 BLS BLBS SAE Q10 VDD offset_site
X11 BLS BLBS SAE Q11 VDD offset_site
X12 BLS BLBS SAE Q12 VDD offset_site
X13 BLS BLBS SAE Q13 VDD offset_site
X14 BLS BLBS SAE Q14 VDD offset_site
X15 BLS BLBS SAE Q15 VDD offset_site
X16 BLS BLBS SAE Q16 VDD offset_site
X17 BLS BLBS SAE Q17 VDD offset_site
X18 BLS BLBS SAE Q18 VDD offset_site
X19 BLS BLBS SAE Q19 VDD offset_site
X20 BLS BLBS SAE Q20 VDD offset_site
X21 BLS BLBS SAE Q21 VDD offset_site
X22 BLS BLBS SAE Q22 VDD offset_site
X23 BLS BLBS SAE Q23 VDD offset_site
X24 BLS BLBS SAE Q24 VDD offset_site
X25 BLS BLBS SAE Q25 VDD offset_site
X26 BLS BLBS SAE Q26 VDD offset_site
X27 BLS BLBS SAE Q27 VDD offset_site
X28 BLS BLBS SAE Q28 VDD offset_site
X29 BLS BLBS SAE Q29 VDD offset_site
X30 BLS BLBS SAE Q30 VDD offset_site

.control
set wr_singlescale
foreach site 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  save v(q$site)
end
tran 5p 120n
let half = supply/2
let offsets = vector(30)*0
let k = 0
foreach site 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran q_start find v(q$site) at=1.6n
  meas tran q_end find v(q$site) at=119.9n
  if q_start > half
    echo "site $site offset below -60 mV"
    let offsets[k] = -60
  else
    if q_end < half
      echo "site $site offset above 60 mV"
      let offsets[k] = 60
    else
      * Q moves about 0.3 ns after the SAE edge, so the input is read 0.3 ns before the flip. A
      * rising ramp also adds half of any dead zone near zero input, which a short SAE pulse widens.
      meas tran t_flip when v(q$site)=half rise=1 td=2n
      let offsets[k] = (t_flip - 0.3e-9)*1e9 - 60
    end
  end
  let k = k + 1
end
let mean_mv = mean(offsets)
let sigma_mv = sqrt(mean((offsets - mean_mv)^2)*30/29)
let worst_mv = vecmax(abs(offsets))
echo "offset_mean_mv = $&mean_mv"
echo "offset_sigma_mv = $&sigma_mv"
echo "offset_worst_mv = $&worst_mv"
.endc
.end
