# Model: sampled loop built as a sum of transfer functions looked unstable

The impulse-invariant open loop was first built in python-control as the sum of its three partial fractions, each with its own denominator. The sum kept a fifth-order denominator in which the double pole at z = 1 appeared twice, and minreal did not cancel the copies. The closed loop then had a pole pair at |z| = 1 and the model reported the loop as unstable at every channel.

The open loop is now built as one rational function over the common denominator (z - 1)^2 (z - e^(-T/tau_p)). A test holds its impulse response to the continuous loop's, delayed by half a reference period, within 1e-9.
