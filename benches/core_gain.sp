gopeli core open-loop gain
.include $ROOT/build/netlists/gopeli_bias.spice
.include $ROOT/build/netlists/gopeli_gain.spice

* supplies and bias
VDD avdd 0 {vdd}
VOC vocm 0 {vocm}
IREF avdd iref {iref}
VPD pd 0 0

* differential source at rest
VCM sn 0 {vocm}
VD sp sn dc 0 ac 1
RSP sp inp 50
RSN sn inn 50

* the core in its own feedback network, with the driver's load
xbias iref pd pdb vbp vbps vbpc vbn vbnc avdd 0 gopeli_bias
xcore vip vin vop von vop von vocm vbp vbps vbpc vbn vbnc pd pdb avdd 0 gopeli_core
xgain inp inn vip vin vop von 0 gopeli_gain
RL vop von 10k
CLP vop 0 10p
CLN von 0 10p

.control
set num_threads=1
op
let cm_error = abs((v(vop) + v(von))/2 - v(vocm))*1000
echo "op_cm_error_mv = $&cm_error"
if cm_error > 100
  echo "operating point off: output common mode $&cm_error mV from vocm"
  quit 1
end

* output over the core's own input difference
ac dec 10 10 100
let gain_db = vdb(vop,von) - vdb(vip,vin)
meas ac dc_gain_db find gain_db at=10
.endc
.end
