r3 b 0 1k
