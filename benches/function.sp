gopeli function
.include $ROOT/spice/gopeli.spice

.param vicm={vocm} vsig=0.2625

* supplies and bias
VDD avdd 0 {vdd}
VOC vocm 0 {vocm}
IREF avdd iref {iref}
VPD pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

* antiphase source, 0.5 V peak at the pins
VSP sp 0 sin({vicm} {vsig} 100k 5u)
VSN sn 0 sin({vicm} {-vsig} 100k 5u)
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
save v(inp) v(inn) v(outp) v(outn) v(vocm)
tran 10n 35u 0 10n

* fundamental over the last period
let t2 = 35u
let t1 = t2 - 10u
let w = 2*pi*100k
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let in_sine = vin*sin(w*time)
let in_cosine = vin*cos(w*time)
let out_sine = vout*sin(w*time)
let out_cosine = vout*cos(w*time)
meas tran in_s integ in_sine from=$&t1 to=$&t2
meas tran in_c integ in_cosine from=$&t1 to=$&t2
meas tran out_s integ out_sine from=$&t1 to=$&t2
meas tran out_c integ out_cosine from=$&t1 to=$&t2

* output common mode against the pin
meas tran out_cm avg vcm from=$&t1 to=$&t2
meas tran vocm_mean avg v(vocm) from=$&t1 to=$&t2

* in-phase part, so an inverted output reads negative
let gain = (out_s*in_s + out_c*in_c)/(in_s^2 + in_c^2)
let vocm_error_mv = abs(out_cm - vocm_mean)*1e3
echo "gain = $&gain"
echo "vocm_error_mv = $&vocm_error_mv"
.endc
.end
