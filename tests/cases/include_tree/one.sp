.param q_one=1
