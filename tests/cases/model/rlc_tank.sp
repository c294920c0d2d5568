* ----------------------------------------------------------------
* rlc_tank.sp: parallel RLC for the tank figures' test
* ----------------------------------------------------------------
* R = 500 ohm, L = 450 pH, C = 400 fF: f_res 11.863 GHz, H0 500 ohm, Q 14.907.
iz    n    p    dc 0 ac 1
r1    p    n    500
l1    p    n    450p
c1    p    n    400f
rg    n    0    1
.ac lin 1601 8e9 16e9
.control
run
write run.raw v(p) v(n)
.endc
.end
