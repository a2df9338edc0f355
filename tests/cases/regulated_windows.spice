regulated deck windows on a 1 ms time line, for the measurement tests
.param t_2u=300u t_0u05=450u t_step=900u t_end=1m t_edge=20n
.param from_0u25=100u to_0u25=300u from_2u=350u to_2u=450u
.param from_0u05 = 500u to_0u05=0.9m
.end
