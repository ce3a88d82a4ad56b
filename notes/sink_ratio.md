# Sink codes 7 % high at fast_hot

With exact ratios (x50 in gulvo_bias, 2, 20 and 100 units in gulvo_sink) the codes read 0.5 % low to 7.5 %
high over the corners, against a design target of 8 %.

## Cause

Every copy runs at a higher drain voltage than its diode. The bias copies sit near 0.7 V against the
diode's 0.37 V, and the legs near 0.87 V against the sink diode's 0.6 V. The kit's lv NMOS keeps a
gds/Id of 0.1 to 0.2 /V even at L 8 um in weak inversion, so each stage gains 2 to 4 %, most at fast_hot.

## Fix

The PMOS output of the sink reference has 48 fingers instead of 50, which centres the spread. The codes now
read within 0.6 % at tt, 4.9 % at slow_cold and 3.4 % at fast_hot, over VOUT of 0.85 to 0.95 V. Cascoded
copies would remove the cause but need headroom that slow_cold does not leave.
