* gate-referred noise of one nfet_01v8 at a fixed drain current

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param win=2000 lin=0.5 nfin=100 idrain=0.8m vdrain=1.2
.param diffusion_area={0.29*win*(nfin+1)/(2*nfin)}
.param diffusion_perimeter={(nfin+1)*(win/nfin+0.29)}

* the drain is held by an ideal source and its current read by a noiseless ccvs
vg gate 0 dc 0.5 ac 1
vd drain 0 dc {vdrain}
xm1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w={win} l={lin} nf={nfin}
+ ad={diffusion_area} as={diffusion_area} pd={diffusion_perimeter} ps={diffusion_perimeter}
hsense sense 0 vd 1

.control
set noaskquit
let kt4 = 4*1.380649e-23*300.15

* geometry and current set
compose wl values 2000 2000 2000 2000 2000 1000 3000 2000 2000 2000
compose ll values 0.5 0.5 0.5 0.3 1.0 0.5 0.5 0.5 0.5 0.5
compose nl values 100 50 200 100 100 50 150 100 100 100
compose il values 0.8m 0.8m 0.8m 0.8m 0.8m 0.8m 0.8m 0.4m 0.6m 0.9m

echo " w l nf id_mA vgs_V gm_mS gm/id cgs_pF cgg_pF en_white_nV rn_ohm rn_2/3gm f_corner_MHz en_1MHz_nV flicker_slope  gm/gds"
let k = 0
while k < length(wl)
  let wv = wl[k]
  let lv = ll[k]
  let nv = nl[k]
  let iv = il[k]
  alterparam win = $&wv
  alterparam lin = $&lv
  alterparam nfin = $&nv
  alterparam idrain = $&iv
  reset

  * gate bias for the target current
  let itarget = -iv
  dc vg 0.2 1.0 1m
  meas dc vgs_bias when i(vd)=$&itarget
  set vgs_value = "$&vgs_bias"
  alter vg dc = $vgs_value

  * small-signal values, kept as variables across plots
  op
  let gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
  let cgs = -@m.xm1.msky130_fd_pr__nfet_01v8[cgs]
  let cgg = @m.xm1.msky130_fd_pr__nfet_01v8[cgg]
  set gm_value = "$&gm"
  set cgs_value = "$&cgs"
  set cgg_value = "$&cgg"
  let gds = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
  set gds_value = "$&gds"

  * spectrum at 20 points a decade, so index 20n is 1 kHz times 10^n
  noise v(sense) vg dec 20 1k 1G
  let gm = $gm_value
  let s1k = noise1.inoise_spectrum[0]^2
  let s10k = noise1.inoise_spectrum[20]^2
  let s1m = noise1.inoise_spectrum[60]^2
  let s100m = noise1.inoise_spectrum[100]^2
  let alpha = log10(s1k/s10k)
  let aflick = s1k*1e3^alpha
  let white = s100m - aflick*1e8^(-alpha)
  let rn = white/kt4
  let rn_text = (2/3)/gm
  let fc_mhz = (aflick/white)^(1/alpha)/1e6
  let id_ma = iv*1e3
  let gm_ms = gm*1e3
  let gmid = gm/iv
  let cgs_pf = $cgs_value*1e12
  let cgg_pf = $cgg_value*1e12
  let en_nv = sqrt(white)*1e9
  let en1m_nv = sqrt(s1m)*1e9
  let gm_gds = gm/$gds_value
  echo "$&wv $&lv $&nv $&id_ma $vgs_value $&gm_ms $&gmid $&cgs_pf $&cgg_pf $&en_nv $&rn $&rn_text $&fc_mhz $&en1m_nv $&alpha $&gm_gds"
  destroy all
  let k = k + 1
end
quit
.endc

.end
