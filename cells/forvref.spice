* forvref top level
.subckt forvref VDD VSS PD T0 T1 T2 VREF
xcore VDD VSS VG VA VB VRO IB PC PCB VREF forvref_core
xea VDD VSS VB VA VG IB T0 T1 T2 PD PDB KICKB forvref_ea
xstart VDD VSS VG PDB KICKB forvref_start
xpd VDD VSS PD PDB PC PCB VG VA VB VRO VREF KICKB forvref_pd
xfilt VSS VRO VREF forvref_filt

* estimated wire loads
cwire_vg VG VSS 40f
cwire_va VA VSS 25f
cwire_vb VB VSS 25f
cwire_vro VRO VSS 20f
cwire_vref VREF VSS 30f
cwire_ib IB VSS 20f
cwire_pc PC VSS 20f
cwire_pcb PCB VSS 20f
cwire_pdb PDB VSS 30f
cwire_kickb KICKB VSS 20f
.ends
