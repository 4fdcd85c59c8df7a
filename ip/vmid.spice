.subckt vmid VREFH VREFL VMID VSS

* matched divider, two 200 kohm legs a side, 2.5 uA from the references
* The channel's common-mode charge pulls VMID a few tens of millivolts off the references' midpoint
* through the 50 kohm it sees. VMID only sets common-mode levels, and both inputs, both outputs and
* every LPF part reset to the same node, so the shift cancels differentially.
XRH1 VREFH VMID VSS sky130_fd_pr__res_high_po_0p35 L=199.6
XRH2 VREFH VMID VSS sky130_fd_pr__res_high_po_0p35 L=199.6
XRL1 VMID VREFL VSS sky130_fd_pr__res_high_po_0p35 L=199.6
XRL2 VMID VREFL VSS sky130_fd_pr__res_high_po_0p35 L=199.6

* 158 pF holds a 158 fC common-mode dump under 1 mV, half in each MIM layer
XC1 VMID VSS sky130_fd_pr__cap_mim_m3_1 W=198 L=198
XC2 VMID VSS sky130_fd_pr__cap_mim_m3_2 W=198 L=198
.ends vmid
