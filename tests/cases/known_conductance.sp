Known conductances for the switch conductance bench
* 1 pS from a to ground and 0.25 pS from a0 to ground, so 0.75 pS is added
VA a 0 dc 0.35 ac 1
VA0 a0 0 dc 0.35 ac 1
Rwith a 0 1e12
Ralone a0 0 4e12
