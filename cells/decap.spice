* decap: HV MOS decoupling capacitor for V_DDA (architecture, section 4: at least 70 pF).
* Gate on the rail, channel to ground; V_DDA >= 1.5 V keeps it in strong inversion.
* Ports: P  rail (V_DDA); VSS ground
.subckt decap P VSS
* 25,800 um^2 of 7.4 nm gate oxide: about 120 pF (80 pF gave 0.34 to 0.38 V of droop when
* the flip switches' PMOS gates are pulled up, bench maxsel); 8.6 um channels keep the
* series resistance near 1 ohm (time constant below 0.2 ns); 60 fingers of 50 um
XM VSS P VSS VSS sg13_hv_nmos w=3000u l=8.6u ng=60 as=585p ad=570p ps=3123u pd=3023u
.ends decap
