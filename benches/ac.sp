gopeli ac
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

save v(outp) v(outn)
ac dec 50 1k 1g
let gain_db = vdb(outp,outn)
meas ac lf_db find gain_db at=1k
let corner_db = lf_db - 3
meas ac f3db when gain_db=$&corner_db fall=1
meas ac peak_db max gain_db

let bw_mhz = f3db/1e6
let peaking_db = peak_db - lf_db
echo "peaking_db = $&peaking_db"
echo "bw_mhz = $&bw_mhz"

* response for the loop plots
set wr_singlescale
set wr_vecnames
wrdata closed_loop.txt gain_db
.endc
.end
