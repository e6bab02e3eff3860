//! Kit models of the passive devices

// Kit sources under $PDK_ROOT/sky130A/libs.tech/combined
// [RES] continuous/models_resistors.spice, subckt sky130_fd_pr__res_high_po
// [CAP] continuous/models_capacitors.spice, subckt sky130_fd_pr__cap_mim_m3_1
// [PAR] continuous/parameters_res_*.spice, parameters_cap_*.spice and parameters_fet_*.spice

/// Decimal to 12 places, no trailing zeros
fn number(value: f64) -> String {
    let text = format!("{:.12}", value);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Low, typical or high setting of a corner's resistors or capacitors
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Spread {
    Low,
    Typical,
    High,
}

impl Spread {
    fn pick(self, low: f64, typical: f64, high: f64) -> f64 {
        match self {
            Spread::Low => low,
            Spread::Typical => typical,
            Spread::High => high,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Process {
    Tt,
    Ss,
    Ff,
    Sf,
    Fs,
}

impl Process {
    /// sw_polycd in metres [PAR]
    pub fn polycd_m(self) -> f64 {
        match self {
            Process::Ss => 5.5e-9,
            Process::Ff => -5.5e-9,
            Process::Tt | Process::Sf | Process::Fs => 0.0,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Corner {
    pub process: Process,
    pub res: Spread,
    pub cap: Spread,
    pub temp_c: f64,
}

impl Corner {
    /// tt at 27 C
    pub const TYPICAL: Corner = Corner { process: Process::Tt, res: Spread::Typical, cap: Spread::Typical, temp_c: 27.0 };
}

/// res_high_po [RES]
pub mod res_high_po {
    use super::{Corner, Spread};

    /// Kit widths and their model names
    pub const WIDTHS_NM: [(i64, &str); 2] = [(350, "sky130_fd_pr__res_high_po_0p35"), (690, "sky130_fd_pr__res_high_po_0p69")];

    // Model constants
    pub const HEAD_OHM: f64 = 345.8312;
    pub const HEAD_DW_UM: f64 = 0.1558;
    pub const DL_UM: f64 = 0.247;
    pub const DW_UM: f64 = -0.001;
    pub const POLYCD_DW: f64 = 2e6;
    pub const NARROW_UM: f64 = 0.0672;
    pub const NARROW_BELOW_UM: f64 = 0.69;
    pub const TC1: f64 = 0.514e-3;
    pub const TC2: f64 = 0.122e-5;
    pub const TNOM_C: f64 = 30.0;

    /// Body sheet resistance, sw_sky130_fd_pr__res_high_po_rs [PAR]
    pub fn sheet_ohm(res: Spread) -> f64 {
        res.pick(325.0 - 48.0, 325.0, 325.0 + 45.0)
    }

    /// Head factor, sw_poly_head_res [PAR]
    pub fn head_factor(res: Spread) -> f64 {
        res.pick(1.0 - 0.125, 1.0, 1.0 + 0.125)
    }

    /// Effective body width, um
    pub fn weff_um(w_um: f64, polycd_m: f64) -> f64 {
        w_um + DW_UM + polycd_m * POLYCD_DW - NARROW_UM * (NARROW_BELOW_UM - w_um).max(0.0) + 2.0 * polycd_m
    }

    /// Both heads, ohm
    pub fn head_ohm(w_um: f64, corner: &Corner) -> f64 {
        HEAD_OHM * head_factor(corner.res) / (weff_um(w_um, corner.process.polycd_m()) + HEAD_DW_UM)
    }

    /// Body, ohm
    pub fn body_ohm(w_um: f64, l_um: f64, corner: &Corner) -> f64 {
        let dt = corner.temp_c - TNOM_C;
        sheet_ohm(corner.res) * (1.0 + TC1 * dt + TC2 * dt * dt) * (l_um + DL_UM) / weff_um(w_um, corner.process.polycd_m())
    }

    /// One drawn unit with its heads, ohm
    pub fn ohms(w_um: f64, l_um: f64, corner: &Corner) -> f64 {
        head_ohm(w_um, corner) + body_ohm(w_um, l_um, corner)
    }

    /// The same as a SPICE expression of the kit's corner parameters and a temperature `t` in C
    pub fn spice_ohms(w_um: f64, l_um: f64) -> String {
        let drawn = w_um + DW_UM - NARROW_UM * (NARROW_BELOW_UM - w_um).max(0.0);
        let weff = format!("({} + sw_polycd*{} + 2*sw_polycd)", super::number(drawn), super::number(POLYCD_DW));
        format!(
            "{}*sw_poly_head_res/({} + {}) + sw_sky130_fd_pr__res_high_po_rs*(1 + {}*(t - {}) + {}*(t - {})*(t - {}))*{}/{}",
            super::number(HEAD_OHM),
            weff,
            super::number(HEAD_DW_UM),
            super::number(TC1),
            super::number(TNOM_C),
            super::number(TC2),
            super::number(TNOM_C),
            super::number(TNOM_C),
            super::number(l_um + DL_UM),
            weff
        )
    }
}

/// cap_mim_m3_1 [CAP]
pub mod cap_mim {
    use super::Spread;

    pub const MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

    /// Area capacitance sw_cap_mim_ca, F/um2 [PAR]
    pub fn area_f_per_um2(cap: Spread) -> f64 {
        cap.pick(2e-15 - 0.22e-15, 2e-15, 2e-15 + 0.23e-15)
    }

    /// Edge growth sw_cap_mim_dw, um [PAR]
    pub fn dw_um(cap: Spread) -> f64 {
        cap.pick(0.15 - 0.095, 0.15, 0.15 + 0.095)
    }

    /// Area and perimeter: ca (w + dw) (l + dw), farads
    pub fn farads(w_um: f64, l_um: f64, cap: Spread) -> f64 {
        area_f_per_um2(cap) * (w_um + dw_um(cap)) * (l_um + dw_um(cap))
    }

    /// The same as a SPICE expression of the kit's corner parameters
    pub fn spice_farads(w_um: f64, l_um: f64) -> String {
        format!("sw_cap_mim_ca*({} + sw_cap_mim_dw*1e6)*({} + sw_cap_mim_dw*1e6)", super::number(w_um), super::number(l_um))
    }
}
