gopeli core open-loop gain
.include $ROOT/build/netlists/gopeli_bias.spice

* supplies and bias
VDD avdd 0 {vdd}
VOC vocm 0 {vocm}
IREF avdd iref {iref}
VPD pd 0 0

xbias iref pd pdb vbp vbps vbpc vbn vbnc avdd 0 gopeli_bias
xcore vip vin vop von vop von vocm vbp vbps vbpc vbn vbnc pd pdb avdd 0 gopeli_core

* dc loop through inductors, ac drive through capacitors
LFP von vip 1e9
LFN vop vin 1e9
VDP dp 0 dc 0 ac 0.5
VDN dn 0 dc 0 ac -0.5
CDP dp vip 1
CDN dn vin 1

* load of the driver, network included
RL vop von 10k
CLP vop 0 10p
CLN von 0 10p
RNP vop vocm 3k
RNN von vocm 3k

.control
set num_threads=1
op
let cm_error = abs((v(vop) + v(von))/2 - v(vocm))*1000
echo "op_cm_error_mv = $&cm_error"
if cm_error > 100
  echo "operating point off: output common mode $&cm_error mV from vocm"
  quit 1
end

ac dec 10 1 100
let gain_db = vdb(vop,von) - vdb(vip,vin)
meas ac dc_gain_db find gain_db at=10
.endc
.end
