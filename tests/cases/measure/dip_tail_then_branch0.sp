dip: the tail copy drops 4%, then branch 0 rises 6%
I0 0 n0 PWL(0 250n 40u 250n 40.01u 265n 50u 265n 50.01u 250n)
I1 0 n1 PWL(0 250n)
I2 0 n2 PWL(0 250n)
I3 0 n3 PWL(0 250n)
I4 0 n4 PWL(0 250n)
I5 0 n5 PWL(0 250n)
I6 0 n6 PWL(0 120n 20u 120n 20.01u 115.2n 30u 115.2n 30.01u 120n)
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
set dip_to = 70u
.endc
.include benches/measure/dip.spice
.end
