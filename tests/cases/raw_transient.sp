* raw_transient.sp    RC low-pass written to ngspice raw files
* The unit tests run this deck in a scratch folder and read what it writes.
v1 a 0 dc 0 ac 1 sin(0 1 1e9)
r1 a b 1k
c1 b 0 159.155f
.control
set filetype=ascii
tran 50p 1n
write raw_transient.raw v(a) v(b)
ac lin 5 0.5e9 2.5e9
write raw_ac.raw v(b)
.endc
.end
