.lib one
.include "one.sp"
.param p_one=1
.endl one

.lib two
.include "two.sp"
.param p_two=2
.endl two
