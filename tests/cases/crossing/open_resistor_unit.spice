* Test case: kc_bandgap_open whose unit XA3_1 is a resistor, read as text
* only. XMB_1, XMF_1_1, XMS1_1_1 and XMS5_1 are not units of the groups.
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
XM1_1    N3        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=31.11 L=3.52
XM1_2    N3        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=31.11 L=3.52
XM2_1    N4        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=31.11 L=3.52
XM3_1    N5        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=31.11 L=3.52
XRa_1    N3        TAP3      VSS                 sky130_fd_pr__res_xhigh_po_2p85  l=14.01
XA1_1    XD        TAP3      TAIL      VSS       sky130_fd_pr__nfet_01v8  W=87.85 L=2.12
XA1_2    XD        TAP3      TAIL      VSS       sky130_fd_pr__nfet_01v8  W=87.85 L=2.12
XA2_1    X         TAP4      TAIL      VSS       sky130_fd_pr__nfet_01v8  W=87.85 L=2.12
XA3_1    XD        VDD       VSS                 sky130_fd_pr__res_xhigh_po_2p85  l=14.01
XA4_1    X         XD        VDD       VDD       sky130_fd_pr__pfet_01v8  W=97 L=0.56
XA5_1    TAIL      BIAS      VSS       VSS       sky130_fd_pr__nfet_01v8  W=80.31 L=5.75
XA6_1    OTA_OUT   X         VDD       VDD       sky130_fd_pr__pfet_01v8  W=97 L=0.56
XA6_2    OTA_OUT   X         VDD       VDD       sky130_fd_pr__pfet_01v8  W=97 L=0.56
XA6_3    OTA_OUT   X         VDD       VDD       sky130_fd_pr__pfet_01v8  W=97 L=0.56
XA7_1    OTA_OUT   BIAS2     VSS       VSS       sky130_fd_pr__nfet_01v8  W=80.31 L=5.75
XMB_1    BIAS      GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=6.81 L=3.52
XA8_1    BIAS      BIAS      VSS       VSS       sky130_fd_pr__nfet_01v8  W=20.08 L=5.75
XMF_1_1  BIAS      VDD       BIAS2     VSS       sky130_fd_pr__nfet_01v8  W=1 L=20
XMS1_1_1 SU        VSS       VDD       VDD       sky130_fd_pr__pfet_01v8  W=0.42 L=18
XMS5_1   N3        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=1.24 L=3.52
.ends kc_bandgap_open
