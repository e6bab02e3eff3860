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
// [MAG] libs.tech/magic/sky130A.tech
// [KL] libs.tech/klayout/drc/sky130A_mr.drc
// [LEF] libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
// [SPICE] libs.ref/sky130_fd_pr/spice

// GDS [MAG calma, KL polygons]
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

// Resistor and MiM [MAG, KL]
pub const POLYRES: Layer = Layer { name: "polyres", gds: (66, 13), pin: None, lef: None };
pub const RPM: Layer = Layer { name: "rpm", gds: (86, 20), pin: None, lef: None };
pub const CAPM: Layer = Layer { name: "capm", gds: (89, 44), pin: None, lef: None };

/// Tiler marker, read by no deck [KL polygons(81, 79)]
pub const AREAID_ANALOG: Layer = Layer { name: "areaid.analog", gds: (81, 79), pin: None, lef: None };

pub const ALL_LAYERS: &[Layer] =
    &[NWELL, DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, POLYRES, RPM, CAPM, AREAID_ANALOG];

/// Matched-array marker text
pub const MATCHED_ARRAY: &str = "matched_array";

pub fn layer_by_gds(layer: i16, datatype: i16) -> Option<Layer> {
    ALL_LAYERS.iter().copied().find(|x| x.gds == (layer, datatype))
}

/// Design rules in nm
/// Drawn: kept above the rule
pub mod rule {
    // Diffusion contacts
    /// licon.1 [KL, MAG]
    pub const LICON: i64 = 170;
    /// licon.2 spacing 0.17 [KL]
    pub const LICON_PITCH: i64 = 340;
    /// licon.11 contact to gate [MAG]
    pub const LICON_TO_GATE: i64 = 55;
    /// licon.5a, licon.5c [MAG]; drawn 0.065
    pub const DIFF_ENC_LICON_X: i64 = 65;
    pub const DIFF_ENC_LICON_Y: i64 = 60;
    /// Diffusion past an end gate
    pub const DIFF_END: i64 = LICON_TO_GATE + LICON + DIFF_ENC_LICON_X;
    /// Contacted column between gates
    pub const COL_INNER: i64 = LICON_TO_GATE + LICON + LICON_TO_GATE;

    // Poly and gate pads
    /// poly.2 [KL], uncontacted node width
    pub const POLY_SPACE: i64 = 210;
    /// poly.8 endcap [MAG]
    pub const POLY_ENDCAP: i64 = 130;
    /// Drawn, licon.14 0.19 [MAG]
    /// licon.8a 0.08, licon.15 0.10 [KL]
    pub const PAD_LICON_FROM_DIFF: i64 = 250;
    pub const POLY_ENC_LICON: i64 = 80;
    pub const NPC_ENC_LICON: i64 = 100;
    /// Shortest pad holding a licon
    pub const PAD_MIN: i64 = LICON + 2 * POLY_ENC_LICON;
    /// npc.1 [KL]
    pub const NPC_MIN: i64 = 270;

    // Local interconnect li1
    /// li.5 two-edge enclosure [KL, MAG]
    pub const LI_ENC_LICON: i64 = 80;
    /// li.1 width, li.3 spacing [KL]
    pub const LI_MIN: i64 = 170;
    /// Drawn: mcons 0.06 inside li ends, so met1 keeps li spacing
    pub const LI_ENC_MCON_END: i64 = 60;

    // Mcon and met1
    /// ct.1, ct.2 spacing 0.19 [KL]
    pub const MCON: i64 = 170;
    pub const MCON_PITCH: i64 = 360;
    /// m1.4, m1.5 [KL, MAG met1.5]
    pub const MET1_ENC_MCON: i64 = 30;
    pub const MET1_ENC_MCON_END: i64 = 60;
    /// m1.1 width, m1.2 spacing [KL]
    pub const MET1_MIN: i64 = 140;
    pub const MET1_SPACE: i64 = 140;
    /// m1.6 area 0.083 um2 [KL]
    pub const MET1_MIN_AREA: i64 = 83_000;
    /// Drawn: column met1 width
    pub const MET1_STRAP_W: i64 = MCON + 2 * MET1_ENC_MCON;

    // Implants and taps
    /// nsd.1, nsd.2 [KL]; enclosure drawn
    pub const IMPLANT_MIN: i64 = 380;
    pub const IMPLANT_ENC: i64 = 125;
    /// difftap.3 0.27 [KL, MAG diff/tap.3]
    pub const TAP_TO_DIFF: i64 = 310;
    /// Drawn so that copies abut
    pub const EDGE_INSET: i64 = TAP_TO_DIFF / 2;
    /// Drawn, difftap.1 [KL], licon.7 [MAG]
    pub const TAP_W: i64 = 450;

    // Via1 and met2
    /// via.1a 0.15 square [KL]
    pub const VIA1: i64 = 150;
    /// via.2 spacing [KL]
    pub const VIA1_SPACE: i64 = 170;
    /// via.4a, via.5a [KL, MAG]
    pub const MET1_ENC_VIA1: i64 = 55;
    pub const MET1_ENC_VIA1_END: i64 = 85;
    /// m2.4, m2.5 [KL]
    pub const MET2_ENC_VIA1: i64 = 55;
    pub const MET2_ENC_VIA1_END: i64 = 85;
    /// m2.1 width, m2.2 spacing [KL]
    pub const MET2_MIN: i64 = 140;
    pub const MET2_SPACE: i64 = 140;
    /// Drawn, via1 landing width
    pub const TRACK_W: i64 = VIA1 + 2 * MET2_ENC_VIA1;
    pub const TRACK_PITCH: i64 = TRACK_W + MET2_SPACE;

    // Via2 and met3
    /// via2.1a, via2.2 [KL]
    pub const VIA2: i64 = 200;
    pub const VIA2_SPACE: i64 = 200;
    /// via2.4 [KL, MAG]
    pub const MET2_ENC_VIA2: i64 = 40;
    pub const MET2_ENC_VIA2_END: i64 = 85;
    /// m3.4, via2.5 [KL]
    pub const MET3_ENC_VIA2: i64 = 65;
    pub const MET3_ENC_VIA2_END: i64 = 85;
    /// m3.1 width, m3.2 spacing [KL]
    pub const MET3_MIN: i64 = 300;
    pub const MET3_SPACE: i64 = 300;

    // Wells and latch-up
    /// diff/tap.8, diff/tap.10 [MAG]
    pub const NWELL_ENC: i64 = 180;
    /// diff/tap.9 [MAG]
    pub const NDIFF_TO_NWELL: i64 = 340;
    /// nwell.2a spacing [KL]
    pub const NWELL_SPACE: i64 = 1270;

    /// LU.2, LU.3 reach [MAG drc]
    /// Drawn 14.5: Magic's ptap_missing reach is 14.915 from the contacts, not 15
    pub const LU_TAP_REACH: i64 = 14_500;
    /// Tap contact to diffusion
    pub const TAP_CUT_FROM_DIFF: i64 = TAP_TO_DIFF + (TAP_W - LICON) / 2;
    /// Reach of one strip tap
    pub const STRIP_TAP_REACH: i64 = LU_TAP_REACH - TAP_CUT_FROM_DIFF;

    // Guard ring
    /// Drawn, licon.7 0.12 [MAG]
    pub const RING_TAP_W: i64 = 290;
    /// Drawn for via1 landing (via.4a)
    pub const RING_MET1_W: i64 = RING_TAP_W;
    /// To any poly, licon.9+psdm.5a [MAG]
    pub const RING_TO_POLY: i64 = 250;
    /// Drawn so cuts of two bars keep licon.2 and ct.2 across the corner
    pub const RING_CUT_FROM_CORNER: i64 = 120;

    // Precision poly resistor res_high_po
    /// Head licon, licon.1b, licon.1c [MAG]
    /// Head poly, xpc extension [MAG]
    pub const RES_LICON_W: i64 = 190;
    pub const RES_LICON_L: i64 = 2000;
    pub const RES_HEAD: i64 = RES_LICON_L + 2 * POLY_ENC_LICON;
    /// Between precision resistors, poly.2 [MAG]
    pub const RES_SPACE: i64 = 210;
    /// rpm.3 [MAG rpm_generate]; npc [MAG cifoutput NPC]
    pub const RPM_ENC_POLY: i64 = 200;
    pub const NPC_ENC_RES: i64 = 95;
    /// Magic takes 0.08 into each head and wants 0.35 left (P+ poly.1a [MAG])
    pub const RES_L_MIN: i64 = 510;
    /// Drawn, poly end to end
    pub const RES_ROW_GAP: i64 = 300;
    /// Drawn so psdm keep psd.2
    pub const RES_RING_GAP: i64 = 600;

    // MiM capacitor cap_mim_m3_1
    /// capm.1, capm.2a [KL]
    /// Kit generator limits [MAG tcl]
    pub const CAPM_MIN_SIDE: i64 = 2000;
    pub const CAPM_MAX_SIDE: i64 = 30_000;
    pub const CAPM_SPACE: i64 = 1200;
    /// Drawn, capm.3 0.14 [KL]
    pub const MET3_ENC_CAPM: i64 = 200;
    /// Drawn, m4.3 0.065 [KL]
    pub const MET4_IN_CAPM: i64 = 195;
    pub const MET4_ENC_VIA3: i64 = 105;
    /// via3.1, via3.2, capm.4 [KL]
    pub const VIA3: i64 = 200;
    pub const VIA3_PITCH: i64 = 400;
    pub const VIA3_IN_CAPM: i64 = 300;
    /// Drawn, two via3 wide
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

    pub fn latch_up_rule(&self) -> &'static str {
        if self.in_nwell() { "LU.3" } else { "LU.2" }
    }

    /// Source and drain implant
    pub fn diff_implant(&self) -> Layer {
        if self.in_nwell() { PSDM } else { NSDM }
    }

    pub fn tap_implant(&self) -> Layer {
        if self.in_nwell() { NSDM } else { PSDM }
    }

    /// Finger range [SPICE bins]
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

/// sky130 is $PDK_ROOT/sky130A
pub const KITS: &[&str] = &["sky130"];
