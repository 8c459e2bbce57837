include check
.lib "{models}" one
v1 a 0 1
.include "{sub}"
r1 a 0 1k
.end
