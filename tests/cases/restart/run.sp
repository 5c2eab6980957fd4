* restart test deck
.param wake=1
vrst rst 0 pwl(0 {1.8*(1-wake)} 1u 1.8)
r1 rst 0 1k
.control
tran 1n 1u
.endc
.end
