//! SKY130 layers, rules and devices

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub gds: (i16, i16),
    /// Pin and label layer
    pub pin: Option<(i16, i16)>,
    /// LEF routing layer [LEF]
    pub lef: Option<&'static str>,
}

// Kit sources under $PDK_ROOT/sky130A
// [MAG] libs.tech/magic/sky130A.tech, cifinput style sky130 and drc section
// [KL] libs.tech/klayout/drc/sky130A_mr.drc
// [LEF] libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
// [SPICE] libs.ref/sky130_fd_pr/spice, device names and bins

// GDS numbers [MAG calma, KL polygons]
pub const NWELL: Layer = Layer { name: "nwell", gds: (64, 20), pin: None, lef: None };
pub const DIFF: Layer = Layer { name: "diff", gds: (65, 20), pin: None, lef: None };
pub const TAP: Layer = Layer { name: "tap", gds: (65, 44), pin: None, lef: None };
pub const POLY: Layer = Layer { name: "poly", gds: (66, 20), pin: None, lef: None };
pub const LICON: Layer = Layer { name: "licon", gds: (66, 44), pin: None, lef: None };
pub const NPC: Layer = Layer { name: "npc", gds: (95, 20), pin: None, lef: None };
pub const NSDM: Layer = Layer { name: "nsdm", gds: (93, 44), pin: None, lef: None };
pub const PSDM: Layer = Layer { name: "psdm", gds: (94, 20), pin: None, lef: None };
pub const LI: Layer = Layer { name: "li1", gds: (67, 20), pin: Some((67, 16)), lef: Some("li1") };
pub const MCON: Layer = Layer { name: "mcon", gds: (67, 44), pin: None, lef: None };
pub const MET1: Layer = Layer { name: "met1", gds: (68, 20), pin: Some((68, 16)), lef: Some("met1") };
pub const VIA1: Layer = Layer { name: "via1", gds: (68, 44), pin: None, lef: None };
pub const MET2: Layer = Layer { name: "met2", gds: (69, 20), pin: Some((69, 16)), lef: Some("met2") };
pub const VIA2: Layer = Layer { name: "via2", gds: (69, 44), pin: None, lef: None };
pub const MET3: Layer = Layer { name: "met3", gds: (70, 20), pin: Some((70, 16)), lef: Some("met3") };
pub const VIA3: Layer = Layer { name: "via3", gds: (70, 44), pin: None, lef: None };
pub const MET4: Layer = Layer { name: "met4", gds: (71, 20), pin: Some((71, 16)), lef: Some("met4") };

// Precision poly resistor and MiM layers [MAG calma, KL polygons]
pub const POLYRES: Layer = Layer { name: "polyres", gds: (66, 13), pin: None, lef: None };
pub const RPM: Layer = Layer { name: "rpm", gds: (86, 20), pin: None, lef: None };
pub const CAPM: Layer = Layer { name: "capm", gds: (89, 44), pin: None, lef: None };

/// Matched-array marker of the tiler, read by neither deck [KL polygons(81, 79)]
pub const AREAID_ANALOG: Layer = Layer { name: "areaid.analog", gds: (81, 79), pin: None, lef: None };

pub const ALL_LAYERS: &[Layer] =
    &[NWELL, DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, POLYRES, RPM, CAPM, AREAID_ANALOG];

/// Matched-array marker text
pub const MATCHED_ARRAY: &str = "matched_array";

pub fn layer_by_gds(layer: i16, datatype: i16) -> Option<Layer> {
    ALL_LAYERS.iter().copied().find(|x| x.gds == (layer, datatype))
}

/// Design rules in nm
/// "Drawn" marks a value kept above the rule on purpose.
pub mod rule {
    // Diffusion contacts
    /// licon.1 [KL, MAG]
    pub const LICON: i64 = 170;
    /// licon.1 plus licon.2 spacing 0.17 [KL]
    pub const LICON_PITCH: i64 = 340;
    /// licon.11 contact to gate [MAG]
    pub const LICON_TO_GATE: i64 = 55;
    /// licon.5a 0.04 and licon.5c 0.06 in one direction [MAG]; drawn 0.065 along the channel
    pub const DIFF_ENC_LICON_X: i64 = 65;
    pub const DIFF_ENC_LICON_Y: i64 = 60;
    /// Diffusion past an end gate
    pub const DIFF_END: i64 = LICON_TO_GATE + LICON + DIFF_ENC_LICON_X;
    /// Contacted column between gates
    pub const COL_INNER: i64 = LICON_TO_GATE + LICON + LICON_TO_GATE;

    // Poly and gate pads
    /// poly.2 [KL], also an uncontacted shared node's width
    pub const POLY_SPACE: i64 = 210;
    /// poly.8 endcap [MAG]
    pub const POLY_ENDCAP: i64 = 130;
    /// Drawn gate pad: licon row 0.25 from the diffusion (licon.14 0.19 [MAG]), poly enclosure
    /// 0.08 (licon.8a [KL]), npc enclosure 0.10 (licon.15 [KL])
    pub const PAD_LICON_FROM_DIFF: i64 = 250;
    pub const POLY_ENC_LICON: i64 = 80;
    pub const NPC_ENC_LICON: i64 = 100;
    /// Shortest pad holding a licon
    pub const PAD_MIN: i64 = LICON + 2 * POLY_ENC_LICON;
    /// npc.1 [KL]
    pub const NPC_MIN: i64 = 270;

    // Local interconnect li1
    /// li.5 enclosure of licon on two adjacent edges [KL, MAG]
    pub const LI_ENC_LICON: i64 = 80;
    /// li.1 width, li.3 spacing [KL]
    pub const LI_MIN: i64 = 170;
    /// Drawn: mcons stand 0.06 inside the ends of their li strip, so met1 spacing follows li spacing
    pub const LI_ENC_MCON_END: i64 = 60;

    // Mcon and met1
    /// ct.1 size, ct.1 plus ct.2 spacing 0.19 [KL]
    pub const MCON: i64 = 170;
    pub const MCON_PITCH: i64 = 360;
    /// m1.4 enclosure 0.03, m1.5 0.06 on two adjacent edges [KL, MAG met1.5]
    pub const MET1_ENC_MCON: i64 = 30;
    pub const MET1_ENC_MCON_END: i64 = 60;
    /// m1.1 width, m1.2 spacing [KL]
    pub const MET1_MIN: i64 = 140;
    pub const MET1_SPACE: i64 = 140;
    /// m1.6 least area 0.083 um2 [KL], in nm2
    pub const MET1_MIN_AREA: i64 = 83_000;
    /// Drawn: column met1 width
    pub const MET1_STRAP_W: i64 = MCON + 2 * MET1_ENC_MCON;

    // Implants and taps
    /// nsd.1, nsd.2 width and spacing [KL]; drawn enclosure of diffusion or tap 0.125
    pub const IMPLANT_MIN: i64 = 380;
    pub const IMPLANT_ENC: i64 = 125;
    /// difftap.3 0.27 [KL, MAG diff/tap.3]; drawn 0.31
    pub const TAP_TO_DIFF: i64 = 310;
    /// Drawn: half the tap spacing inside the cell edge, so copies abut at the cell width
    pub const EDGE_INSET: i64 = TAP_TO_DIFF / 2;
    /// Drawn tap width (difftap.1 0.15 [KL]); licon.7 0.12 in one direction [MAG]
    pub const TAP_W: i64 = 450;

    // Via1 and met2
    /// via.1a 0.15 square [KL]
    pub const VIA1: i64 = 150;
    /// via.2 spacing [KL]
    pub const VIA1_SPACE: i64 = 170;
    /// via.4a met1 enclosure 0.055, via.5a 0.085 on two adjacent edges [KL, MAG]
    pub const MET1_ENC_VIA1: i64 = 55;
    pub const MET1_ENC_VIA1_END: i64 = 85;
    /// m2.4 met2 enclosure 0.055, m2.5 0.085 on two adjacent edges [KL]
    pub const MET2_ENC_VIA1: i64 = 55;
    pub const MET2_ENC_VIA1_END: i64 = 85;
    /// m2.1 width, m2.2 spacing [KL]
    pub const MET2_MIN: i64 = 140;
    pub const MET2_SPACE: i64 = 140;
    /// Drawn: track as wide as a via1's met2 enclosure
    pub const TRACK_W: i64 = VIA1 + 2 * MET2_ENC_VIA1;
    pub const TRACK_PITCH: i64 = TRACK_W + MET2_SPACE;

    // Via2 and met3
    /// via2.1a 0.2 square, via2.2 spacing 0.2 [KL]
    pub const VIA2: i64 = 200;
    pub const VIA2_SPACE: i64 = 200;
    /// via2.4 met2 enclosure 0.04, 0.085 in one direction [KL, MAG]
    pub const MET2_ENC_VIA2: i64 = 40;
    pub const MET2_ENC_VIA2_END: i64 = 85;
    /// m3.4 met3 enclosure 0.065, via2.5 0.085 on two adjacent edges [KL]
    pub const MET3_ENC_VIA2: i64 = 65;
    pub const MET3_ENC_VIA2_END: i64 = 85;
    /// m3.1 width, m3.2 spacing [KL]
    pub const MET3_MIN: i64 = 300;
    pub const MET3_SPACE: i64 = 300;

    // Wells and latch-up
    /// diff/tap.8 n-well enclosure of p-diffusion, diff/tap.10 of n-tap [MAG]
    pub const NWELL_ENC: i64 = 180;
    /// diff/tap.9 n-diffusion to n-well 0.34 [MAG]; drawn the same
    pub const NDIFF_TO_NWELL: i64 = 340;
    /// nwell.2a spacing 1.27 [KL]: wells nearer than this are drawn as one
    pub const NWELL_SPACE: i64 = 1270;

    /// LU.2 n-diffusion within 15 um of a p-tap, LU.3 p-diffusion of an n-tap [MAG drc, full
    /// variant, ptap_missing and ntap_missing]. Magic grows the reach 14.915 um from the tap
    /// contacts (ptap_reach 17 x 0.84 + 0.635, ntap_reach 11 x 1.27 + 0.945), not 15; drawn 14.5
    /// from the contacts
    pub const LU_TAP_REACH: i64 = 14_500;
    /// Drawn: a strip's tap contacts stand this far outside its diffusion
    pub const TAP_CUT_FROM_DIFF: i64 = TAP_TO_DIFF + (TAP_W - LICON) / 2;
    /// Diffusion that one strip tap reaches
    pub const STRIP_TAP_REACH: i64 = LU_TAP_REACH - TAP_CUT_FROM_DIFF;

    // Guard ring
    /// Drawn tap ring width; licon.7 0.12 in one direction [MAG] holds along the ring
    pub const RING_TAP_W: i64 = 290;
    /// Drawn met1 of the ring, as wide as its tap, so that a via1 lands on it (via.4a)
    pub const RING_MET1_W: i64 = RING_TAP_W;
    /// licon.9+psdm.5a p-tap to poly contact 0.235 [MAG]; drawn clearance from any poly
    pub const RING_TO_POLY: i64 = 250;
    /// Drawn: cuts of a bar stand this far past the inner corner, so that the cuts of two bars
    /// keep licon.2 and ct.2 across the corner
    pub const RING_CUT_FROM_CORNER: i64 = 120;

    // Precision poly resistor res_high_po
    /// Head licon 0.19 x 2.0 (licon.1b, licon.1c [MAG]) with poly 0.08 around it: 2.16 of head
    /// poly at each end (xpc extension [MAG])
    pub const RES_LICON_W: i64 = 190;
    pub const RES_LICON_L: i64 = 2000;
    pub const RES_HEAD: i64 = RES_LICON_L + 2 * POLY_ENC_LICON;
    /// Between precision resistors, poly.2 [MAG]
    pub const RES_SPACE: i64 = 210;
    /// rpm.3 around the resistor poly [MAG rpm_generate]; npc around it [MAG cifoutput NPC]
    pub const RPM_ENC_POLY: i64 = 200;
    pub const NPC_ENC_RES: i64 = 95;
    /// Least body length: Magic takes 0.08 of it into each head's contact region and wants 0.35
    /// of resistor left (P+ poly.1a [MAG])
    pub const RES_L_MIN: i64 = 510;
    /// Drawn: rows of strips this far apart, poly end to poly end
    pub const RES_ROW_GAP: i64 = 300;
    /// Drawn: ring this far outside the RPM, so that the two psdm stay 0.38 apart (psd.2)
    pub const RES_RING_GAP: i64 = 600;

    // MiM capacitor cap_mim_m3_1
    /// capm.1 width 1.0 and capm.2a spacing 0.84 [KL]; drawn sides from 2 to 30 um and 1.2 apart,
    /// the limits and spacing of the kit's generator [MAG tcl]
    pub const CAPM_MIN_SIDE: i64 = 2000;
    pub const CAPM_MAX_SIDE: i64 = 30_000;
    pub const CAPM_SPACE: i64 = 1200;
    /// Drawn: met3 0.2 around capm (capm.3 0.14 [KL])
    pub const MET3_ENC_CAPM: i64 = 200;
    /// Drawn: top-plate met4 0.195 inside capm, enclosing via3 by 0.105 (m4.3 0.065 [KL])
    pub const MET4_IN_CAPM: i64 = 195;
    pub const MET4_ENC_VIA3: i64 = 105;
    /// via3.1 0.2, via3.2 0.2 [KL]; drawn 0.3 inside capm (capm.4 0.14 [KL])
    pub const VIA3: i64 = 200;
    pub const VIA3_PITCH: i64 = 400;
    pub const VIA3_IN_CAPM: i64 = 300;
    /// Drawn: top-plate bar, two via3 wide, and the bottom plate's pin strip
    pub const MIM_BAR_W: i64 = 1000;
    pub const MIM_PIN_STRIP: i64 = 1000;

    pub const GRID: i64 = crate::geom::GRID_NM;
}

/// Kit devices the generators draw
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Device {
    Nfet01v8,
    Pfet01v8,
}

impl Device {
    pub fn short(&self) -> &'static str {
        match self {
            Device::Nfet01v8 => "nfet_01v8",
            Device::Pfet01v8 => "pfet_01v8",
        }
    }

    pub fn model(&self) -> &'static str {
        match self {
            Device::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
            Device::Pfet01v8 => "sky130_fd_pr__pfet_01v8",
        }
    }

    /// p-channel, in an n-well
    pub fn in_nwell(&self) -> bool {
        matches!(self, Device::Pfet01v8)
    }

    /// Latch-up rule of its diffusion
    pub fn latch_up_rule(&self) -> &'static str {
        if self.in_nwell() { "LU.3" } else { "LU.2" }
    }

    /// Source and drain implant
    pub fn diff_implant(&self) -> Layer {
        if self.in_nwell() { PSDM } else { NSDM }
    }

    /// Bulk tap implant
    pub fn tap_implant(&self) -> Layer {
        if self.in_nwell() { NSDM } else { PSDM }
    }

    /// Finger W and L range, nm [SPICE bins of nfet_01v8 and pfet_01v8]
    pub fn min_w_nm(&self) -> i64 {
        420
    }

    pub fn max_w_nm(&self) -> i64 {
        100_000
    }

    pub fn min_l_nm(&self) -> i64 {
        150
    }

    pub fn max_l_nm(&self) -> i64 {
        100_000
    }
}

pub const DEVICES: &[Device] = &[Device::Nfet01v8, Device::Pfet01v8];

pub fn device_names() -> String {
    DEVICES.iter().map(|device| device.short()).collect::<Vec<_>>().join(", ")
}

pub fn device(name: &str) -> Option<Device> {
    DEVICES.iter().copied().find(|device| device.short() == name)
}

/// Known kits; sky130 is $PDK_ROOT/sky130A
pub const KITS: &[&str] = &["sky130"];
