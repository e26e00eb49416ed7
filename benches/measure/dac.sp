* DAC figures from 21 operating points in the const plot
* needs idac and vidac (21 runs), vds (13 drains), ibop, ibpa and run, the count of runs
* Runs 0 to 15 are the codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128 and 255, runs 16
* and 17 are half on at code 0 and full scale into 1.14 x load, and runs 18 to 20 are codes
* 11 + half, 68 + half and 238.
setplot const
if run <> 21
  echo "error: only $&run of 21 operating points ran"
  quit 1
end

* A NaN drops out of vecmax and of every comparison below, so it is refused here.
* A let that fails leaves its vector as it was, so each check has a name of its own.
let inputs_ok = 0
let length_ok = (length(idac) = 21) * (length(vidac) = 21) * (length(vds) = 13)
let current_ok = vecmin((idac gt -1e300) * (idac lt 1e300) * (vidac gt -1e300) * (vidac lt 1e300))
let drain_ok = vecmin((vds gt -1e300) * (vds lt 1e300))
let bias_ok = (ibop gt -1e300) * (ibop lt 1e300) * (ibpa gt -1e300) * (ibpa lt 1e300)
let range_ok = idac[15] gt idac[0]
let inputs_ok = length_ok * current_ok * drain_ok * bias_ok * range_ok
if inputs_ok = 0
  echo "error: a DAC current or drain voltage is missing or not a number, so no DAC figure is given"
  quit 1
end

let unit = 75u/255
let idac_zero_ua = idac[0]*1e6
let idac_mid_ua = idac[14]*1e6
let idac_full_ua = idac[15]*1e6
let gain_error_pct = (idac[15] - idac[0])/75u*100 - 100
let lsb = (idac[15] - idac[0])/255

* DNL at the transitions c -> c+1 with c = 0, 1, 3, 7, 15, 31, 63, 127
let dnl_max_lsb = 0
let k = 0
foreach pair 0 1 2 3 4 5 6 7
  if k = 0
    let low = idac[0]
    let high = idac[1]
  else
    let low = idac[2*k - 1]
    let high = idac[2*k]
  end
  let dnl = abs((high - low)/lsb - 1)
  if dnl > dnl_max_lsb
    let dnl_max_lsb = dnl
  end
  let k = k + 1
end

let half_lsb = (idac[16] - idac[0])/lsb
let ibop_ua = ibop*1e6
let ibpa_ua = ibpa*1e6
let vds_spread_mv = (vecmax(vds) - vecmin(vds))*1000
let vds_min_v = vecmin(vds)
let compliance_pct = (idac[17]/(idac[15] + lsb/2) - 1)*100
let vidac_full_hiload_v = vidac[17]
let vidac_zero_v = vidac[0]

* error against the ideal (102 + code + half/2) units into the 25 k load
let err_code0_pct = (idac[0]/(102*unit) - 1)*100
let err_code11h_pct = (idac[18]/(113.5*unit) - 1)*100
let err_code68h_pct = (idac[19]/(170.5*unit) - 1)*100
let err_code128_pct = (idac[14]/(230*unit) - 1)*100
let err_code238_pct = (idac[20]/(340*unit) - 1)*100
let err_code255_pct = (idac[15]/(357*unit) - 1)*100
let errs = vector(6)
let errs[0] = abs(err_code0_pct)
let errs[1] = abs(err_code11h_pct)
let errs[2] = abs(err_code68h_pct)
let errs[3] = abs(err_code128_pct)
let errs[4] = abs(err_code238_pct)
let errs[5] = abs(err_code255_pct)
let err_max_pct = vecmax(errs)

print idac_zero_ua
print idac_mid_ua
print idac_full_ua
print gain_error_pct
print dnl_max_lsb
print half_lsb
print ibop_ua
print ibpa_ua
print vds_spread_mv
print vds_min_v
print compliance_pct
print vidac_full_hiload_v
print vidac_zero_v
print err_code0_pct
print err_code11h_pct
print err_code68h_pct
print err_code128_pct
print err_code238_pct
print err_code255_pct
print err_max_pct
