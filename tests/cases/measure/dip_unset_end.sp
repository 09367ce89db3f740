dip: the deck does not say where the windows end, which must void the run
I0 0 n0 PWL(0 250n)
I1 0 n1 PWL(0 250n)
I2 0 n2 PWL(0 250n)
I3 0 n3 PWL(0 250n)
I4 0 n4 PWL(0 250n)
I5 0 n5 PWL(0 250n)
I6 0 n6 PWL(0 120n)
VB0 n0 0 0
VB1 n1 0 0
VB2 n2 0 0
VB3 n3 0 0
VB4 n4 0 0
VB5 n5 0 0
VTAIL n6 0 0
.control
tran 0.1u 80u
set before_from = 0
set before_to = 10u
set dip_from = 10u
.endc
.include benches/measure/dip.spice
.end
