* Reference current fixture

* The chip's reference is a PMOS mirror, so its current falls away as its drop nears
* zero and the pin never rises above vdd while the bias starts.
biref vdd iref i=10u*tanh(max(v(vdd)-v(iref), 0)/0.05)
