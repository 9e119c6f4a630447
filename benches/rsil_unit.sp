* rsil load unit: capacitance from the driven end to bn at 6.5 GHz

* one RL unit as drawn, body terminal grounded
xunit drive far 0 rsil w=1.5u l=78u b=0

* AC current into one end, the far end and bn at AC ground
idrive 0 drive dc 0 ac 1
vfar far 0 dc 0

.control
ac lin 1 6.5e9 6.5e9
let admittance = 1 / v(drive)
let rsil_end_cap_ff = imag(admittance) / (2 * pi * 6.5e9) * 1e15
let rsil_unit_ohm = 1 / real(admittance)
print rsil_end_cap_ff rsil_unit_ohm
.endc
.end
