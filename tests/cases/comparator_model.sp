* Behavioural comparator of known delay and kick
.subckt comparator vdd vss inp inn clk q qb
.param gain=10 tau=200p treset=100p tlatch=20p th_q=0.5 th_qb=0.7 qbase=8f qplus=3f qminus=1f

* Follow gain times half the input while clk is low, and regenerate as
* s (1 - 4 s^2) / tau while it is high, so that 2 s reaches th after
* tau ln(th / (gain v)) + (tau / 2) ln((1 - (gain v)^2) / (1 - th^2)). s is
* half the signal, which keeps it inside the bench's rails.
Cs s vss 1p
Bs vss s I = 1p * (u(v(clk, vss) - 0.9) * v(s) * (1 - 4 * v(s) * v(s)) / {tau}
+ + u(0.9 - v(clk, vss)) * ({gain} / 2 * v(inp, inn) - v(s)) / {treset})

* latch the sign of s at th_q for q and th_qb for qb
Cx x vss 1p
Rx x vss 1e12
Bx vss x I = 1p / {tlatch} * (u(v(s) - {th_q} / 2) * (2 - v(x)) - u(-v(s) - {th_q} / 2) * v(x))
Cy y vss 1p
Ry y vss 1e12
By vss y I = 1p / {tlatch} * (u(v(s) - {th_qb} / 2) * (2 - v(y)) - u(-v(s) - {th_qb} / 2) * v(y))
Bq q vss V = 0.9 * v(x)
Bqb qb vss V = 1.8 - 0.9 * v(y)

* Draw qbase from each input while clk is high, and qplus more from inp
* after a decision for inp (qminus from inn after one for inn). The nodes
* switch a little after the edge, so that the kick leaves s alone.
Bf f vss V = 1.8 * (1 - u(v(clk, vss) - 1.2))
Bfp fp vss V = 1.8 * (1 - u(v(clk, vss) - 1.2) * u(v(x) - 1))
Bfn fn vss V = 1.8 * (1 - u(v(clk, vss) - 1.2) * u(1 - v(x)))
Cbp inp f {qbase / 1.8}
Cbn inn f {qbase / 1.8}
Cfp inp fp {qplus / 1.8}
Cfn inn fn {qminus / 1.8}

* supply current of 4.5 uA
Rdd vdd vss 400k
.ends
