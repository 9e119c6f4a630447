* joist-lna function: power-up at mid-scale code, then a 6.5 GHz tone at -40 dBm
.include ../spice/lna.spice
.include ../spice/input_mim.spice
.include ../spice/board.spice

xdut rfin outp outn iref trim3 trim2 trim1 trim0 vdd 0 lna

* supply and reference ramp up together
vsup vdd 0 pwl(0 0 10n {vdd})
iref vdd iref pwl(0 0 10n 100u)

* mid-scale code 1000 through the pin drivers' resistance
rt3 vdd trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* 50 ohm source through the board filter, the tone starts once the bias has settled
vs emf 0 dc 0 sin(0 6.325m 6.5G 450n 0 0)
rs emf src 50
xfilt src rfin board_filter
xdown rfin downbond

* mixer input
cmixp outp 0 150f
cmixn outn 0 150f

.tran 2p 464n 0 2p
.control
run
wrdata tone.txt v(rfin) v(outp) v(outn) v(xdut.d1) v(xdut.d2)
.endc
.end
