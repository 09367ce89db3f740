brownout: every branch falls to 10 nA at 100 us, the supply returns at 120 us, branch 0 enters the 10% band last at 250 us and branch 3 peaks at 115%
I0 0 n0 PWL(0 250n 100u 250n 101u 10n 120u 10n 250u 225n 400u 250n)
I1 0 n1 PWL(0 250n 100u 250n 101u 10n 120u 10n 200u 250n)
I2 0 n2 PWL(0 250n 100u 250n 101u 10n 120u 10n 200u 250n)
I3 0 n3 PWL(0 250n 100u 250n 101u 10n 120u 10n 200u 287.5n 250u 250n)
I4 0 n4 PWL(0 250n 100u 250n 101u 10n 120u 10n 200u 250n)
I5 0 n5 PWL(0 250n 100u 250n 101u 10n 120u 10n 200u 250n)
VB0 n0 0 0
VB1 n1 0 0
VB2 n2 0 0
VB3 n3 0 0
VB4 n4 0 0
VB5 n5 0 0
.control
tran 0.1u 1m
set return_at = 120u
set final_from = 900u
set final_to = 1m
.endc
.include benches/measure/brownout.spice
.end
