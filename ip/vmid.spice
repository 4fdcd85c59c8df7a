.subckt vmid VREFH VREFL VMID VSS

* matched divider, two 10 kohm legs a side, 50 uA from the references
XRH1 VREFH VMID VSS sky130_fd_pr__res_high_po_0p69 L=19.6
XRH2 VREFH VMID VSS sky130_fd_pr__res_high_po_0p69 L=19.6
XRL1 VMID VREFL VSS sky130_fd_pr__res_high_po_0p69 L=19.6
XRL2 VMID VREFL VSS sky130_fd_pr__res_high_po_0p69 L=19.6

* 158 pF holds a 158 fC common-mode dump under 1 mV, half in each MIM layer
XC1 VMID VSS sky130_fd_pr__cap_mim_m3_1 W=198 L=198
XC2 VMID VSS sky130_fd_pr__cap_mim_m3_2 W=198 L=198
.ends vmid
