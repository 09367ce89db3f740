step: branch 3 overshoots by 8% after the first step at 100 us and by 2% after the second at 500 us, at the same level
I0 0 n0 PWL(0 250n)
I1 0 n1 PWL(0 250n)
I2 0 n2 PWL(0 250n)
I3 0 n3 PWL(0 250n 100u 250n 101u 270n 150u 250n 500u 250n 501u 255n 550u 250n)
I4 0 n4 PWL(0 250n)
I5 0 n5 PWL(0 250n)
VB0 n0 0 0
VB1 n1 0 0
VB2 n2 0 0
VB3 n3 0 0
VB4 n4 0 0
VB5 n5 0 0
.control
tran 0.1u 900u
set step_from = 100u
set settled_from = 450u
set settled_to = 500u
.endc
.include benches/measure/step.spice
.control
let first = step_pct
print first
set step_from = 500u
set settled_from = 850u
set settled_to = 900u
.endc
.include benches/measure/step.spice
.control
let second = step_pct
print second
.endc
.end
