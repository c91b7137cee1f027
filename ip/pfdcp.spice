* ----------------------------------------------------------------------------
* pfdcp.spice    PFD and charge pump as one drawn block
* ----------------------------------------------------------------------------
* The PFD's four switch drives reach the pump inside the block, so that the
* layout holds them short and matched, and extraction gives their wiring.

.subckt pfdcp ref fb pfd_en pump_en preset vmid ibias vcp ref_fast fb_fast vdd vss
xpfd    ref fb pfd_en up upb dn dnb ref_fast fb_fast vdd vss                 pfd
xcp     up upb dn dnb pump_en preset vmid ibias vcp vdd vss                  cp
.ends pfdcp
