divider
V1 in 0 dc 1
R1 in mid 1k
R2 mid 0 3k
.control
op
let vmid = v(mid)
print vmid
.endc
.end
