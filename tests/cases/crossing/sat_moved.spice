* Test case: sat_cells.spice with kc_bandgap_open placed as X2 and the
* guard nodes in X1, so the guards read and no unit's device vector is
* where the operating point looks for it.
.subckt kc_bandgap VDD VSS VREF
X1 VREF kc_guard
X2 VDD VSS VREF GATE_BUS GATE_BUS kc_bandgap_open
.ends kc_bandgap

.subckt kc_guard VREF
VVREF    VREF      0         0.6
VE2      E2        0         0.6
VN4      N4        E2        0.05
.ends kc_guard

.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS

* biases
VGN      GN        VSS       0.75
VDN      DN        VSS       1.0
VGP      VDD       GATE_BUS  0.8
VDP      DP        VSS       0.3

* units
XA1_1    DN        GN        VSS       VSS       sky130_fd_pr__nfet_01v8  W=2 L=1
XA2_1    DN        GN        VSS       VSS       sky130_fd_pr__nfet_01v8  W=2 L=1
XA3_1    DP        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
XA4_1    DP        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
XA5_1    DN        GN        VSS       VSS       sky130_fd_pr__nfet_01v8  W=2 L=1
XA6_1    DP        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
XA7_1    DN        GN        VSS       VSS       sky130_fd_pr__nfet_01v8  W=2 L=1
XA8_1    DN        GN        VSS       VSS       sky130_fd_pr__nfet_01v8  W=2 L=1
XM1_1    DP        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
XM2_1    DP        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
XM3_1    DP        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
.ends kc_bandgap_open
