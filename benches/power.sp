* joist-lna power: supply current with IREF at mid-scale code, from power-up
.include ../spice/lna.spice
.include ../spice/input_mim.spice
.include ../spice/board.spice

xdut rfin outp outn iref trim3 trim2 trim1 trim0 vdd 0 lna

* supply and reference ramp up together, IREF is drawn from the same supply
vsup vdd 0 pwl(0 0 10n {vdd})
iref vdd iref pwl(0 0 10n 100u)

* mid-scale code 1000
rt3 vdd trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

* quiet 50 ohm source through the board filter
rs src 0 50
xfilt src rfin board_filter
xdown rfin downbond

cmixp outp 0 150f
cmixn outn 0 150f

.tran 100p 300n 0 1n
.meas tran supply_ma avg par('-1000*i(vsup)') from=250n to=300n
.meas tran power_mw avg par('-1000*i(vsup)*v(vdd)') from=250n to=300n
.meas tran supply_start_ma avg par('-1000*i(vsup)') from=150n to=200n
.end
