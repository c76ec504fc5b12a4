* deliberately stiff transient for the abort test: a diode driven through no resistance
.model dx D(is=1e-14)
V1 a 0 PWL(0 0 1n 0 1.0001n 50)
D1 a 0 dx
.control
tran 1p 3n
meas tran late FIND v(a) AT=2n
let p0_tend = time[length(time)-1]
print p0_tend
echo yowl_done p0
.endc
.end
