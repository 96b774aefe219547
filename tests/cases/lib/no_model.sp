* a device whose model does not exist
v1 a 0 dc 1
q1 a a 0 nosuchmodel
.control
op
echo "nabix state 0 i=$&i(v1)"
.endc
.end
