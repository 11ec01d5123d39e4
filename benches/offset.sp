gopeli offset
.include $ROOT/spice/gopeli.spice

.param vicm=1.5

* supplies and bias
VDD avdd 0 {vdd}
VOC vocm 0 {vocm}
IREF avdd iref {iref}
VPD pd 0 0

* inputs shorted to one source
VS s 0 {vicm}
RSP s inp 50
RSN s inn 50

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
op

* reject a latched operating point
let cm_error = abs((v(outp) + v(outn))/2 - v(vocm))*1000
echo "op_cm_error_mv = $&cm_error"
if cm_error > 100
  echo "operating point off: output common mode $&cm_error mV from vocm"
  quit 1
end

let vos_mv = (v(outp) - v(outn))/2*1000
echo "vos_mv = $&vos_mv"
.endc
.end
