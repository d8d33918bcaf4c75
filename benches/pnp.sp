* pnp: VEB(Q1) - VEB(Q2) of kc_pnp_cc3x3 at 1 uA into each emitter
*
* Figure: pnp.dveb_mv = VEB(Q1, one unit) - VEB(Q2, eight units), in mV.
* Each emitter is fed by its own current source through a 0 V ammeter;
* one source, Vx, sweeps both from 0.8 to 1.2 uA, and each VEB is read
* where its own ammeter reads 1 uA. An emitter that takes no current
* (left open, or cut from its pin) never reaches 1 uA, so that measure
* fails and the run is void; it never reads as a figure. The 1 GOhm from
* each source node to ground keeps that node defined when the emitter is
* open; it lies ahead of the ammeter, so it does not change the current
* at which VEB is read. Bases and collectors are at VSS, here ground.
* Models, temperature (27 C at every corner) and the cell come from
* signoff.
XDUT e1 e2 0 kc_pnp_cc3x3
Vx x 0 dc 1
G1 0 n1 x 0 1u
G2 0 n2 x 0 1u
Rl1 n1 0 1G
Rl2 n2 0 1G
Vm1 n1 e1 dc 0
Vm2 n2 e2 dc 0
.dc Vx 0.8 1.2 0.005
.meas dc veb1 find v(e1) when i(Vm1)=1u
.meas dc veb2 find v(e2) when i(Vm2)=1u
.meas dc dveb_mv param='(veb1-veb2)*1000'
.end
