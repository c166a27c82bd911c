* lumped tank and choke inductors: l in series with the loss resistance
* 2*pi*f0*l/q, which it keeps at dc; ic is the current from a to b that a
* transient with uic starts from

.subckt ind_lumped a b l=1n q=10 f0=2.45g ic=0
L1 a mid {l} ic={ic}
R1 mid b {6.283185307179586 * f0 * l / q}
.ends ind_lumped
