gopeli iq
.include $ROOT/spice/gopeli.spice

.param vicm={vocm}

* supplies and bias
* idd and ipd are taken from VDD and include the 10 uA that IREF draws from avdd
VDD avdd 0 {vdd}
VOC vocm 0 {vocm}
IREF avdd iref {iref}
VPD pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 20u 0 20.01u {vdd})

* source at rest
VSP sp 0 {vicm}
VSN sn 0 {vicm}
RSP sp inp 50
RSN sn inn 50

* load
RL outp outn 10k
CLP outp 0 10p
CLN outn 0 10p

xdut inp inn outp outn vocm iref pd avdd 0 gopeli
.include $ROOT/benches/start.inc

.control
set num_threads=1
* the fallback operating point in 10 ns steps, since 100 ns ones can stop on the extracted core
optran 1 1 1 10n 10u 0
save i(vdd) v(iref) v(outp) v(outn) v(vocm)
* from the converged power-down state a 50 ns step limit ended the run in "timestep too small" after pd
* release at ff_cold
tran 10n 40u 0 10n

* idle, powered up
let vcm = (v(outp) + v(outn))/2
meas tran out_cm avg vcm from=15u to=20u
meas tran vocm_mean avg v(vocm) from=15u to=20u
meas tran idle_current avg i(vdd) from=15u to=20u
let cm_error = abs(out_cm - vocm_mean)*1e3
echo "idle_cm_error_mv = $&cm_error"
if cm_error > 100
  echo "idle state off: output common mode $&cm_error mV from vocm"
  quit 1
end

* powered down
meas tran down_current avg i(vdd) from=30u to=40u
meas tran v_iref_pd avg v(iref) from=30u to=40u

let idd_ma = abs(idle_current)*1e3
let ipd_ua = abs(down_current)*1e6
echo "idd_ma = $&idd_ma"
echo "ipd_ua = $&ipd_ua"
.endc
.end
