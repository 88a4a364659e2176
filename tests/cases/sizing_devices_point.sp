* operating point of one MOS device, node voltages to ground
{models}
.temp {temperature}
xm1 d g s s {model} w={width}u l={length}u ng=1
vs s 0 {source}
vg g 0 {gate}
vd d 0 {drain}
.control
op
let gm = @n.xm1.n{model}[gm]
let ids = @n.xm1.n{model}[ids]
print gm ids
.endc
.end
