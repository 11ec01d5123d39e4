gopeli thd
.include $ROOT/spice/gopeli.spice

.param vicm=1.5 vsig=0.2625

* supplies and bias
VDD avdd 0 {vdd}
VOC vocm 0 {vocm}
IREF avdd iref {iref}
VPD pd 0 0

* antiphase source, 0.5 V peak at the pins
VSP sp 0 sin({vicm} {vsig} 20k)
VSN sn 0 sin({vicm} {-vsig} 20k)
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
save v(outp) v(outn)
tran 20n 350u 0 50n

* uniform grid for the coherent fft
set wr_singlescale
set wr_vecnames
linearize v(outp) v(outn)
wrdata thd_wave.txt v(outp) v(outn)
.endc
.end
