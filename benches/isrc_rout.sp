isrc_rout: output resistance of isrc_cas
.param iu = 4u
.param vcas = 0.35
.param vsw = 1.0
* tighten tolerances: each figure is a difference over 20 mV
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* bias replica
* keep 16 instances, never m=16: each copy draws its own mismatch
IREF 0 vbn {16*iu}
XREP1 vbn vbn vcn 0 isrc_cas
XREP2 vbn vbn vcn 0 isrc_cas
XREP3 vbn vbn vcn 0 isrc_cas
XREP4 vbn vbn vcn 0 isrc_cas
XREP5 vbn vbn vcn 0 isrc_cas
XREP6 vbn vbn vcn 0 isrc_cas
XREP7 vbn vbn vcn 0 isrc_cas
XREP8 vbn vbn vcn 0 isrc_cas
XREP9 vbn vbn vcn 0 isrc_cas
XREP10 vbn vbn vcn 0 isrc_cas
XREP11 vbn vbn vcn 0 isrc_cas
XREP12 vbn vbn vcn 0 isrc_cas
XREP13 vbn vbn vcn 0 isrc_cas
XREP14 vbn vbn vcn 0 isrc_cas
XREP15 vbn vbn vcn 0 isrc_cas
XREP16 vbn vbn vcn 0 isrc_cas

* cascode bias
EVCN vcn vcs vbn 0 1
VCAS vcs 0 {vcas}

* output swept
VSW out 0 {vsw}
XDUT out vbn vcn 0 isrc_cas

* sweep past 0.6 and 1.8 V: each end needs a neighbour on both sides
.dc VSW 0.5 1.9 0.01

.control
run
let vo = v(out)
let io = -i(vsw)
let n = length(vo)
let rmin = 0
let vmin = 0
let found = 0
* least central difference over 0.6 to 1.8 V
let k = 1
while k < n - 1
  if abs(vo[k] - 0.6) < 0.0005
    let iu_0v6_ua = io[k]*1e6
  end
  if abs(vo[k] - 1.8) < 0.0005
    let iu_1v8_ua = io[k]*1e6
  end
  if vo[k] > 0.5995 and vo[k] < 1.8005
    let di = io[k+1] - io[k-1]
    let dv = vo[k+1] - vo[k-1]
    if di ne 0
      let r = dv/di
      if found eq 0
        let rmin = r
        let vmin = vo[k]
        let found = 1
      end
      if r < rmin
        let rmin = r
        let vmin = vo[k]
      end
    end
  end
  let k = k + 1
end
if found eq 1
  let rout_min_mohm = rmin/1e6
  let rout_min_at_v = vmin
  print rout_min_mohm rout_min_at_v
else
  * print inf, no number, when the current never moves
  echo "rout_min_mohm = inf"
end
print iu_0v6_ua iu_1v8_ua
.endc
.end
