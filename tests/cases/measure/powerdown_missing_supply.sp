powerdown: the supply ammeter is missing, which must void the run
I0 0 n0 PWL(0 0 10u 250n 100u 250n 100.01u 0.1n 300u 0.1n 300.01u 0.1n 350u 250n)
I1 0 n1 PWL(0 0 10u 250n 100u 250n 100.01u 0.1n 300u 0.1n 300.01u 0.1n 350u 250n)
I2 0 n2 PWL(0 0 10u 250n 100u 250n 100.01u 0.1n 300u 0.1n 300.01u 0.1n 350u 250n)
I3 0 n3 PWL(0 0 10u 250n 100u 250n 100.01u 0.1n 300u 0.1n 300.01u 0.1n 350u 250n)
I4 0 n4 PWL(0 0 10u 250n 100u 250n 100.01u 0.1n 300u 0.1n 300.01u 0.1n 350u 250n)
I5 0 n5 PWL(0 0 10u 250n 100u 250n 100.01u 0.1n 300u 0.1n 300.01u 0.1n 350u 250n)
VB0 n0 0 0
VB1 n1 0 0
VB2 n2 0 0
VB3 n3 0 0
VB4 n4 0 0
VB5 n5 0 0
ISUPPLY 0 s PWL(0 0 10u 2u 100u 2u 100.01u 3n)
RSUPPLY s 0 1k
VPD pd 0 PWL(0 0 100u 0 100.01u 1.8 300u 1.8 300.01u 0)
RPD pd 0 1meg
.control
tran 1u 1m
set awake_from = 50u
set awake_to = 100u
set asleep_from = 250u
set asleep_to = 300u
set final_from = 900u
set final_to = 1m
.endc
.include benches/measure/powerdown.spice
.end
