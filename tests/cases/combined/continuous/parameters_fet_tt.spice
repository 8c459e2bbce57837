.param fet_shift=0
