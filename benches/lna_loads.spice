* LNA bias inputs: a 1 V source behind 1 kOhm and 1 pF on each output.
* The 0 V sources sense the sunk current, and the H sources copy it noiselessly to sense nodes (1 V per A).
rl1 iout1 n1 1k noisy={loadnoise}
rl2 iout2 n2 1k noisy={loadnoise}
rl3 iout3 n3 1k noisy={loadnoise}
rl4 iout4 n4 1k noisy={loadnoise}
cl1 iout1 0 1p
cl2 iout2 0 1p
cl3 iout3 0 1p
cl4 iout4 0 1p
vs1 vlna n1 0
vs2 vlna n2 0
vs3 vlna n3 0
vs4 vlna n4 0
hs1 sense1 0 vs1 1
hs2 sense2 0 vs2 1
hs3 sense3 0 vs3 1
hs4 sense4 0 vs4 1
