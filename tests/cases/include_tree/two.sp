.param q_two=2
