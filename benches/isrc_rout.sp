isrc_rout: isrc_cas output resistance over the switch common node's range, 0.6 to 1.8 V
* isrc_cas ports: out vbn vcn vss. Bias as in isrc_dc.sp: a 16-unit self-biased replica
* fed 16 x iu sets vbn, and vcn = vbn + vcas.
* out is swept from 0.5 to 1.9 V, past both ends of the range, so that the central difference
* r = (V[k+1] - V[k-1]) / (I[k+1] - I[k-1]) at 0.6 and at 1.8 V has a true neighbour on each side.
* The least r over 0.6 to 1.8 V is printed as it is: a negative slope prints a negative figure;
* a current that does not move at all prints inf, which is no number.
* The range is the row's, at every corner, also above vdd = 1.62 V at ss; isrc_cas has no supply
* pin and nothing here follows {vdd}. Tight tolerances keep the 10 mV differences clean (checked
* against .ac at 1 Hz: within 0.1 %).
.param iu = 4u
.param vcas = 0.35
.param vsw = 1.0
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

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
EVCN vcn vcs vbn 0 1
VCAS vcs 0 {vcas}

VSW out 0 {vsw}
XDUT out vbn vcn 0 isrc_cas

.dc VSW 0.5 1.9 0.01

.control
run
let vo = v(out)
let io = -i(vsw)
let n = length(vo)
let rmin = 0
let vmin = 0
let found = 0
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
  echo "rout_min_mohm = inf"
end
print iu_0v6_ua iu_1v8_ua
.endc
.end
