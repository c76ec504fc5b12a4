* RC step for the cache tests: 1 kohm into 1 pF, crossing half the step at 0.69 ns past 1 ns
V1 a 0 PWL(0 0 1n 0 1.001n 1)
R1 a b 1k
C1 b 0 1p
.control
rusage netloadtime
tran 10p 4n
meas tran p0_half WHEN v(b)=0.5 RISE=1
let p0_tend = time[length(time)-1]
print p0_tend
echo yowl_done p0
.endc
.end
