* WAKE SOURCES
* pd falls at 1 us and byp at 5 us, after the reference has started and vbn has slewed at
* every corner. The static analyses after the wake set wake to 0, which holds both low.
.param wake=1
vpd pd_src 0 pwl(0 {vccd*wake} 1u {vccd*wake} 1.001u 0)
vbyp byp_src 0 pwl(0 {vccd*wake} 5u {vccd*wake} 5.001u 0)
