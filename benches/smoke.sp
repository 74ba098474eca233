* smoke
VDD vdd 0 {vdd}
V1 a 0 0.6
V2 b 0 0.5
V3 c 0 1
V4 d 0 0
X1 0 a b c d op on summer
C1 op 0 10f
C2 on 0 10f
.control
op
let dv = v(op)-v(on)
print dv
.endc
.end
