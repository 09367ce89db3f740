* run at tt, 1.8 V, 70 C
.temp 70
