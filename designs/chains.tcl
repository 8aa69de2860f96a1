# timed-path chains: designs/NAME.v, module NAME, from port in to port out
# input transition in ps, load at the end in fF, and the sense taken at each non-unate stage
chain chain1 -slew 20 -load 2.88 -senses {u5 positive_unate}
chain chain2 -slew 20 -load 2.88 -senses {u3 negative_unate u5 negative_unate}
chain chain3 -slew 20 -load 2.88 -senses {u5 positive_unate}
chain chain4 -slew 20 -load 2.88 -senses {u4 positive_unate}
chain chain5 -slew 20 -load 2.88 -senses {u4 negative_unate}
chain chain6 -slew 20 -load 2.88 -senses {u1 positive_unate u2 negative_unate}

# stress chains, timed and reported, with only the path types of -gated held to the limit
# weak cells into INVx8 inputs, where a single input capacitance cannot serve the driver
stress stress1 -slew 20 -load 2.88 -senses {u5 positive_unate} -gated min
stress stress3 -slew 20 -load 2.88 -senses {u5 positive_unate} -gated min
stress stress5 -slew 20 -load 2.88 -senses {u4 positive_unate} -gated min

# FAx1's SN default group carries CON at one CI input, and its fastest-state groups CON open:
# a CON left open is timed slow on max paths, and a switching CON into one CI fast on min paths
stress stress4 -slew 20 -load 2.88 -senses {u4 positive_unate} -gated min
stress stress6 -slew 20 -load 2.88 -senses {u4 positive_unate} -gated max

# receiver bench, timed by ngspice alone: the driver into the real input and into lumped capacitors
receiver receiver -slew 20 -load 2.88 -driver u1 -receiver u2
