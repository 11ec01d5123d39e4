gopeli distortion
.include $ROOT/spice/gopeli.spice

.param vicm=1.5 vsig=0.2625 fsig=20k

* supplies and bias
VDD avdd 0 {vdd}
VOC vocm 0 {vocm}
IREF avdd iref {iref}
VPD pd 0 0

* antiphase source, 0.5 V peak at the pins
VSP sp 0 sin({vicm} {vsig} {fsig})
VSN sn 0 sin({vicm} {-vsig} {fsig})
RSP sp inp 50
RSN sn inn 50

* load
RL outp outn 10k
CLP outp 0 10p
CLN outn 0 10p

xdut inp inn outp outn vocm iref pd avdd 0 gopeli
.include $ROOT/benches/start.inc

* simulator error must stay well under the -100 dBc floor
.option reltol=1e-4

.control
set num_threads=1
* the fallback operating point in 10 ns steps, since 100 ns ones can stop on the extracted core
optran 1 1 1 10n 10u 0
set wr_singlescale
set wr_vecnames

* 20 khz, as the thd bench
save v(outp) v(outn)
tran 20n 350u 0 50n
linearize v(outp) v(outn)
wrdata dist_20k.txt v(outp) v(outn)

* 1 mhz, eight periods to settle and four analysed
* The reset keeps the sample's mismatch but drops the saves, so they are given again.
alterparam fsig=1meg
reset
save v(outp) v(outn)
tran 2n 12u 0 2n
linearize v(outp) v(outn)
wrdata dist_1m.txt v(outp) v(outn)
.endc
.end
