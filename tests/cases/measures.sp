Measures printed into a run log, one of them failing
v1 in 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 0.1n 20n
.meas tran vmax max v(out)
.meas tran tcross when v(out)=0.5 rise=1
.meas tran vavg avg v(out) from=10n to=20n
.meas tran never when v(out)=5
.control
run
let tau_ns = 1
print tau_ns
echo "flag = 1"
.endc
.end
