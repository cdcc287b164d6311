* Behavioural stand-in for d2s: a comparator with a 10 mV-wide tanh. Not a product cell.
.subckt d2s inp inn out vdd vss
Bo out vss V = 0.5*v(vdd)*(1+tanh((v(inp)-v(inn))/0.01))
.ends d2s
