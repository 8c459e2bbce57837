r2 a b 1k
.include "deeper/leaf.sp"
c2 b 0 1f
