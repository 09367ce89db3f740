alcbiastree start-up
