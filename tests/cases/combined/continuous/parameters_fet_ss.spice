.param fet_shift=-0.02
