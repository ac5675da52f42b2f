regulator and clamp loop gain

.param iload_light=50u iload_heavy=0.8m iclamp_light=0.5m iclamp_heavy=5m

vref source 0 0.9
rref source vref 1k

* regulator bias
vrect vrect 0 {vrect}
xbias vrect 0 nbias bias
vup up 0 {vrail}

* regulator at light load, loop broken at the divider
xldolight vrect vref raillight 0 nbias up senselight 0 ldo
lbreaklight raillight senselight 1g
cbreaklight senselight injectlight 1
vinjectlight injectlight 0 dc 0 ac 1
xsinklight raillight gatelight 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiodelight gatelight gatelight 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ilight vrect gatelight {iload_light}

* regulator at heavy load
xldoheavy vrect vref railheavy 0 nbias up senseheavy 0 ldo
lbreakheavy railheavy senseheavy 1g
cbreakheavy senseheavy injectheavy 1
vinjectheavy injectheavy 0 dc 0 ac 1
xsinkheavy railheavy gateheavy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiodeheavy gateheavy gateheavy 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
iheavy vrect gateheavy {iload_heavy}

* clamp fed by a current into the reservoir, at a light and a heavy shunt current
iclamplight 0 reservoirlight {iclamp_light}
xreservoirlight reservoirlight 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xclamplight reservoirlight vref 0 clampsenselight up clamp
lclamplight reservoirlight clampsenselight 1g
cclamplight clampsenselight clampinjectlight 1
vclampinjectlight clampinjectlight 0 dc 0 ac 1

iclampheavy 0 reservoirheavy {iclamp_heavy}
xreservoirheavy reservoirheavy 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xclampheavy reservoirheavy vref 0 clampsenseheavy up clamp
lclampheavy reservoirheavy clampsenseheavy 1g
cclampheavy clampsenseheavy clampinjectheavy 1
vclampinjectheavy clampinjectheavy 0 dc 0 ac 1

.control
set num_threads=1
option klu
ac dec 20 1k 10g

* loop gain is minus the return over the injection
let gain_ldo_light = -v(raillight) / v(senselight)
let gain_ldo_heavy = -v(railheavy) / v(senseheavy)
let gain_clamp_light = -v(reservoirlight) / v(clampsenselight)
let gain_clamp_heavy = -v(reservoirheavy) / v(clampsenseheavy)

let mag = db(gain_ldo_light)
let phase = 180 + 180 / pi * cph(gain_ldo_light)
meas ac f_ldo_light when mag=0 fall=1
meas ac pm_ldo_light find phase when mag=0 fall=1
let mag = db(gain_ldo_heavy)
let phase = 180 + 180 / pi * cph(gain_ldo_heavy)
meas ac f_ldo_heavy when mag=0 fall=1
meas ac pm_ldo_heavy find phase when mag=0 fall=1
let mag = db(gain_clamp_light)
let phase = 180 + 180 / pi * cph(gain_clamp_light)
meas ac f_clamp_light when mag=0 fall=1
meas ac pm_clamp_light find phase when mag=0 fall=1
let mag = db(gain_clamp_heavy)
let phase = 180 + 180 / pi * cph(gain_clamp_heavy)
meas ac f_clamp_heavy when mag=0 fall=1
meas ac pm_clamp_heavy find phase when mag=0 fall=1

if (f_ldo_light > 0) & (f_ldo_heavy > 0)
  let ldo_pm_deg = pm_ldo_light
  if pm_ldo_heavy < ldo_pm_deg
    let ldo_pm_deg = pm_ldo_heavy
  end
  echo "ldo_pm_deg = $&ldo_pm_deg"
end
if (f_clamp_light > 0) & (f_clamp_heavy > 0)
  let clamp_pm_deg = pm_clamp_light
  if pm_clamp_heavy < clamp_pm_deg
    let clamp_pm_deg = pm_clamp_heavy
  end
  echo "clamp_pm_deg = $&clamp_pm_deg"
end

* loop gains for the datasheet's plot
let ldo_light_db = db(gain_ldo_light)
let ldo_light_deg = 180 + 180 / pi * cph(gain_ldo_light)
let ldo_heavy_db = db(gain_ldo_heavy)
let ldo_heavy_deg = 180 + 180 / pi * cph(gain_ldo_heavy)
set wr_singlescale
set wr_vecnames
wrdata stability.dat ldo_light_db ldo_light_deg ldo_heavy_db ldo_heavy_deg
.endc
.end
