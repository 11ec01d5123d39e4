gopeli noise
.include $ROOT/spice/gopeli.spice

.param vicm=1.5

* supplies and bias
VDD avdd 0 {vdd}
VOC vocm 0 {vocm}
IREF avdd iref {iref}
VPD pd 0 0

* differential source
VCM sn 0 {vicm}
VD sp sn dc 0 ac 1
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

* reject a latched operating point
op
let cm_error = abs((v(outp) + v(outn))/2 - v(vocm))*1000
echo "op_cm_error_mv = $&cm_error"
if cm_error > 100
  echo "operating point off: output common mode $&cm_error mV from vocm"
  quit 1
end

* one point, with the per-device summary
noise v(outp,outn) vd lin 1 10k 10k 1
let gain = onoise_spectrum/inoise_spectrum
let en_10k_nv = inoise_spectrum*1e9

* 1/f share of the rppd units in the gain cell
let flicker_ri1 = "onoise_n.xdut.xgain.xri1.nr1_body 1/f noise"
let flicker_ri2 = "onoise_n.xdut.xgain.xri2.nr1_body 1/f noise"
let flicker_rf1a = "onoise_n.xdut.xgain.xrf1a.nr1_body 1/f noise"
let flicker_rf1b = "onoise_n.xdut.xgain.xrf1b.nr1_body 1/f noise"
let flicker_rf2a = "onoise_n.xdut.xgain.xrf2a.nr1_body 1/f noise"
let flicker_rf2b = "onoise_n.xdut.xgain.xrf2b.nr1_body 1/f noise"
let flicker_sum = flicker_ri1^2 + flicker_ri2^2 + flicker_rf1a^2 + flicker_rf1b^2 + flicker_rf2a^2 + flicker_rf2b^2
let rppd_flicker_nv = sqrt(flicker_sum)/gain*1e9

echo "en_10k_nv = $&en_10k_nv"
echo "rppd_flicker_nv = $&rppd_flicker_nv"
.endc
.end
