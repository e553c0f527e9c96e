* Linear LC tank with a linear negative resistance, a known-answer case for the ISF extraction
* 2 nH and 1.4 pF resonate at 3.008 GHz. The controlled source cancels the 400 ohm loss exactly, so the
* cosine started by the initial condition keeps its amplitude, and no kit model is needed.
ltank tank 0 2n
ctank tank 0 1.4p
rloss tank 0 400
gcancel tank 0 tank 0 -2.5m
.ic v(tank)=0.5
