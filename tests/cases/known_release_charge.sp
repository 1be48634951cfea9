Known charges for the release charge bench
* At 10 us a 1 V edge pushes 1 fC through 1 fF into m and pulls 2 fC out of m0 through 2 fF
VM m 0 0.35
VM0 m0 0 0.35
Vedge edge 0 pwl(0 0 10u 0 10.001u 1)
Vfall fall 0 pwl(0 1 10u 1 10.001u 0)
Cm edge m 1f
Cm0 fall m0 2f
