* run at tt, 1.8 V, 0 C
