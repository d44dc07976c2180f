* gt_supply: on-chip supply decoupling, one instance beside the core feed and one beside the buffer's L_o
.subckt gt_supply VCC VDDD VSS

* RF DECOUPLING
* 3.7 pF with 14 mohm of ESR, so VCC stays under 1 ohm at 42 and 126 GHz with two instances
xcrf1 VCC VSS cap_cmim w=35u l=35u
xcrf2 VCC VSS cap_cmim w=35u l=35u

* DAMPING
* the bond wires and the RF decoupling resonate near 2 GHz; 10 ohm into 22 pF in each instance holds that peak under 10 ohm
xrd VCC DMP VSS rsil w=10u l=13u
xcd1 DMP VSS cap_cmim w=70u l=70u
xcd2 DMP VSS cap_cmim w=70u l=70u
xcd3 DMP VSS cap_cmim w=70u l=70u

* LOGIC SUPPLY
xcdd VDDD VSS cap_cmim w=35u l=35u
.ends gt_supply
