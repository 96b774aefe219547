* a measure that finds no crossing
v1 a 0 dc 1
r1 a 0 1k
.control
tran 1n 10n
meas tran never when v(a)=5 rise=1
echo "nabix point 0 never=$&never"
.endc
.end
