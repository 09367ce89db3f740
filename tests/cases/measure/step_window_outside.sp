step: the settled window lies past the end of the run, which must void it
I0 0 n0 PWL(0 250n 100u 250n 101u 260n)
I1 0 n1 PWL(0 250n 100u 250n 101u 260n)
I2 0 n2 PWL(0 250n 100u 250n 101u 260n)
I3 0 n3 PWL(0 250n 100u 250n 101u 260n)
I4 0 n4 PWL(0 250n 100u 250n 101u 260n)
I5 0 n5 PWL(0 250n 100u 250n 101u 260n)
VB0 n0 0 0
VB1 n1 0 0
VB2 n2 0 0
VB3 n3 0 0
VB4 n4 0 0
VB5 n5 0 0
.control
tran 0.1u 400u
set step_from = 100u
set settled_from = 450u
set settled_to = 500u
.endc
.include benches/measure/step.spice
.control
print step_pct
.endc
.end
