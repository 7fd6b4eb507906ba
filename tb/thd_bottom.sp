ARASO THD at the bottom of the high range with mismatch, IO2 fixed at the corner
.include spice/araso.spice
.include tb/thd_bottom_io2.spice
.param range=1 iref=5u code=13
.param ten=5u toff=1 ton2=2
.param fbottom=50e3
* Each sample runs at the IO2 that gives 50 kHz at its corner without
* mismatch, so its own K moves its frequency by a few percent. The two
* corners of the row are told apart by their supply.
.param io2={vdd < 3.15 ? io2_ss_cold : io2_tt}
.csparam vddrun={vdd}
* 36 cycles, judged over the last 15, past a start-up of up to 13 cycles
.csparam tstop={ten + 36/fbottom}
.csparam tmax={1/(150*1.05*fbottom)}
.param tr1=1 tr2=2
.include tb/fixture.spice
Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
if abs(vddrun - 3.3) > 0.01
  if abs(vddrun - 3.0) > 0.01
    echo "thd_bottom: no IO2 is recorded for a supply of $&vddrun V"
    quit 1
  end
end
save v(en) v(range) vsin#branch vcos#branch viref#branch vio2#branch
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata thd_bottom.dat v(en) v(range) i(vsin) i(vcos) i(viref) i(vio2)
.endc
.end
