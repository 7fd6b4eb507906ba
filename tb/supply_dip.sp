ARASO supply dip to 1.5 V while running with EN high
.include spice/araso.spice
.param range=1 code=13
.param io2=5u iref=5u
.param fexp=250e3
.param ten=5u
.param ton2=1 toff=2 tr1=1 tr2=2
* The dip starts once the loop has settled, a third of a period later for
* each phase step, so each run cuts the states at another point of the cycle.
.param thirds={phase}
.param tdip={ten + 100u + thirds/(3*fexp)}
.param vlow=1.5 tedge=1u thold=10u
.param treturn={tdip + 2*tedge + thold}
.csparam tstop={treturn + 40u + 50/fexp}
* 105 steps a cycle at the nominal frequency, so at least 100 at every corner (K at code 13 lies within 5% of nominal there)
.csparam tmax={1/(105*fexp)}
.include tb/fixture.spice

* DIP IN SERIES WITH THE SUPPLY
* Only the IP's own supply dips. EN stays at its driven level and the pin
* sources keep their currents.
Vdip VDD vdd_ip pwl(0 0 {tdip} 0 {tdip+tedge} {vdd-vlow} {tdip+tedge+thold} {vdd-vlow} {treturn} 0)
Xaraso vdd_ip 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

* A 1 Tohm shunt on every node. Under KLU, without it, the run at tt, phase 0,
* stopped with a time step too small at IREF as the supply returned.
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(en) v(vdd_ip) vsin#branch vcos#branch viref#branch vio2#branch
tran $&tmax $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata supply_dip.dat v(en) i(vsin) i(vcos) i(viref) i(vio2) v(vdd_ip)
.endc
.end
