//! txdac8 digital front end

use crate::cell::{Cell, PinUse};
use crate::error::{Error, Result};
use crate::geom::{Rect, Transform};
use crate::netlist::Device;
use crate::prim::contact::cut_grid;
use crate::prim::logic::{self, build_row, compose, dff, inv, inv_long, mos_cap, nand2, nor2, Bus, Fragment, Row, RowSpec, VDD, VSS};
use crate::tech::{self, rule};

use super::interface::{segment, Source, SEGMENTS};

pub const NAME: &str = "txdac8_dig";

// Met3 buses
const BUS_W: i64 = 330;
const BUS_PITCH: i64 = 630;

// Rail straps, left of buses
const STRAP_W: i64 = 1000;
const STRAP_GAP: i64 = 600;

pub fn ports() -> Vec<String> {
    let mut ports = vec!["clk".to_string()];
    ports.extend((0..8).rev().map(|bit| format!("d{}", bit)));
    ports.extend((0..SEGMENTS).rev().map(|index| format!("sw{}", index)));
    ports.extend((0..SEGMENTS).rev().map(|index| format!("swb{}", index)));
    ports.extend([VDD.to_string(), VSS.to_string()]);
    ports
}

fn bus_nets() -> Vec<String> {
    let mut nets: Vec<String> = (0..8).rev().map(|bit| format!("d{}", bit)).collect();
    for group in ["h", "hb", "l"] {
        nets.extend((1..4).map(|j| format!("{}{}", group, j)));
    }
    nets.extend((0..4).map(|bit| format!("e{}", bit)));
    nets.push("clk".into());
    nets
}

/// Decode h_j = d[7:6] >= j with complements hb_j and l_j = d[5:4] >= j, and buffer d0 to d3 to
/// e0 to e3 through the same two gate levels
fn predecoder() -> Vec<Vec<Fragment>> {
    vec![
        vec![nor2("P0N", "d7", "d6", "hb1"), inv("P0I", "hb1", "h1", 1), nand2("P0A", "d7", "d6", "hb3"), inv("P0J", "hb3", "h3", 1)],
        vec![inv("P1I", "d7", "hb2", 1), inv("P1J", "hb2", "h2", 1), nor2("P1N", "d5", "d4", "lb1"), inv("P1K", "lb1", "l1", 1)],
        vec![inv("P2I", "d5", "lb2", 1), inv("P2J", "lb2", "l2", 1), nand2("P2A", "d5", "d4", "lb3"), inv("P2K", "lb3", "l3", 1)],
        vec![inv("P3I", "d3", "eb3", 1), inv("P3J", "eb3", "e3", 1), inv("P3K", "d2", "eb2", 1), inv("P3L", "eb2", "e2", 1)],
        vec![inv("P4I", "d1", "eb1", 1), inv("P4J", "eb1", "e1", 1), inv("P4K", "d0", "eb0", 1), inv("P4L", "eb0", "e0", 1)],
    ]
}

/// Feed t = NAND(a2, NAND(a1, b1)), so that t_k = h_(a+1) or (h_a and l_b) for k = 4a + b, where
/// h_0 = l_0 = 1 and h_4 = 0
pub fn slice_inputs(index: usize) -> (String, String, String) {
    let level = |prefix: &str, j: u8, one_at: u8| if j == one_at { VDD.to_string() } else { format!("{}{}", prefix, j) };
    match segment(index).source {
        Source::Bit(bit) => (format!("e{}", bit), VDD.into(), VDD.into()),
        Source::Thermometer(k) => {
            let (a, b) = (k / 4, k % 4);
            (level("h", a, 0), level("l", b, 0), level("hb", a + 1, 4))
        }
    }
}

fn slice(index: usize) -> Vec<Fragment> {
    let prefix = format!("S{}", index);
    let local = |suffix: &str| format!("{}_{}", prefix, suffix);
    let (a1, b1, a2) = slice_inputs(index);
    let (x, t, q, qb) = (local("x"), local("t"), local("q"), local("qb"));
    let (sw, swb) = (format!("sw{}", index), format!("swb{}", index));

    // Decode and flip-flop
    let mut fragments = vec![nand2(&local("D1"), &a1, &b1, &x), nand2(&local("D2"), &a2, &x, &t)];
    fragments.extend(dff(&local("F"), &t, "clk", &q, &qb));

    // Driver crossing high
    // Mirror the halves about the middle, so that both feedback wires are as long.
    let (swn, swd, swbn, swbd) = (local("swn"), local("swd"), local("swbn"), local("swbd"));
    fragments.push(inv_long(&local("W2"), &swn, &swd, FEEDBACK_L_NM));
    fragments.push(inv_long(&local("W1"), &sw, &swn, FEEDBACK_L_NM));
    fragments.push(nand2(&local("W"), &qb, &swbd, &sw));
    fragments.push(nand2(&local("B"), &q, &swd, &swb));
    fragments.push(inv_long(&local("B1"), &swb, &swbn, FEEDBACK_L_NM));
    fragments.push(inv_long(&local("B2"), &swbn, &swbd, FEEDBACK_L_NM));

    // Dummy load to 16 units
    let extra = load_columns(segment(index).weight);
    if extra > 0 {
        fragments.push(mos_cap(&local("CW"), &sw, extra));
        fragments.push(mos_cap(&local("CB"), &swb, extra));
    }
    fragments
}

/// Lengthen the feedback inverters' gates, so that a falling output waits for the rising one
pub const FEEDBACK_L_NM: i64 = 400;

/// Gate charge over vdd at tt (bench gate_cap): a unit switch (W 1, L 0.15 um, source at 0.7 V,
/// drain at 1.75 V) and one gate of logic_cap1 as extracted, fF
pub const UNIT_SWITCH_GATE_FF: f64 = 0.90;
pub const LOGIC_GATE_FF: f64 = 3.72;

pub fn load_columns(weight: u32) -> usize {
    let missing = (16 - weight.min(16)) as f64 * UNIT_SWITCH_GATE_FF;
    (missing / LOGIC_GATE_FF).round() as usize
}

fn row_fragments() -> Vec<(String, Vec<Fragment>, Vec<String>)> {
    let mut rows = Vec::new();
    for (index, fragments) in predecoder().into_iter().enumerate() {
        rows.push((format!("P{}", index), fragments, vec![]));
    }
    for index in 0..SEGMENTS {
        rows.push((format!("S{}", index), slice(index), vec![format!("sw{}", index), format!("swb{}", index)]));
    }
    rows
}

fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Result<Rect> {
    Rect::new(x0, y0, x1, y1)
}

fn strap_stack(cell: &mut Cell, x0: i64, rail: (i64, i64)) -> Result<()> {
    let area = rect(x0, rail.0, x0 + STRAP_W, rail.1)?;
    cut_grid(cell, tech::VIA1, &area.grow(-rule::MET1_ENC_VIA1_END - 15), rule::VIA1, rule::VIA1 + rule::VIA1_SPACE)?;
    cell.add(tech::MET2, area);
    cut_grid(cell, tech::VIA2, &area.grow(-rule::MET3_ENC_VIA2_END - 15), rule::VIA2, rule::VIA2 + rule::VIA2_SPACE)?;
    Ok(())
}

pub fn txdac8_dig(generator: &str) -> Result<Cell> {
    let rows = row_fragments();
    let buses = bus_nets();
    let strap_x = [rule::GRID * 40, rule::GRID * 40 + STRAP_W + STRAP_GAP];
    let bus_x0 = strap_x[1] + STRAP_W + STRAP_GAP + BUS_W / 2;
    let bus_x = |index: usize| bus_x0 + index as i64 * BUS_PITCH;
    let left = bus_x(buses.len()) + STRAP_GAP;

    // Row widths
    let specs: Vec<RowSpec> = rows
        .iter()
        .map(|(_, fragments, _)| RowSpec { wn: logic::WN, wp: logic::WP, segments: compose(fragments), left, min_width: 0 })
        .collect();
    let mut width = 0;
    let mut first: Vec<Row> = Vec::new();
    for ((name, _, outputs), spec) in rows.iter().zip(&specs) {
        let ports: Vec<&str> = outputs.iter().map(|port| port.as_str()).collect();
        let row = build_row(name, spec, &[], &ports, generator)?;
        width = width.max(row.width);
        first.push(row);
    }

    // Rows at the widest
    let row_buses = |row: &Row| -> Vec<Bus> {
        buses
            .iter()
            .enumerate()
            .filter(|(_, net)| row.stubs.iter().any(|stub| &stub.net == *net))
            .map(|(index, net)| Bus { net: net.clone(), x: bus_x(index) })
            .collect()
    };
    let mut built: Vec<Row> = Vec::new();
    for (((name, _, outputs), spec), draft) in rows.iter().zip(&specs).zip(&first) {
        let ports: Vec<&str> = outputs.iter().map(|port| port.as_str()).collect();
        let spec = RowSpec { min_width: width, ..spec.clone() };
        built.push(build_row(name, &spec, &row_buses(draft), &ports, generator)?);
    }

    // Rows stacked, sharing rails
    let port_names = ports();
    let port_refs: Vec<&str> = port_names.iter().map(|port| port.as_str()).collect();
    let mut cell = Cell::new(NAME, &port_refs, generator);
    let height = built[0].height;
    let mut bus_rows: Vec<Vec<usize>> = vec![Vec::new(); buses.len()];
    for (index, row) in built.iter().enumerate() {
        let y = index as i64 * height;
        let transform = if index % 2 == 0 {
            Transform::translate(0, y)
        } else {
            Transform { mirror_x: true, rot90: 0, offset: crate::geom::Point::new(0, y + height) }
        };
        cell.place(&row.cell, &transform, |name| name.to_string());
        for device in &row.cell.netlist.devices {
            cell.netlist.devices.push(device.clone());
        }
        for (bus, net) in buses.iter().enumerate() {
            if row.stubs.iter().any(|stub| &stub.net == net) {
                bus_rows[bus].push(index);
            }
        }

        // Straps at both rails
        let (vss_rail, vdd_rail) = if index % 2 == 0 {
            ((y, y + logic::RAIL), (y + height - logic::RAIL, y + height))
        } else {
            ((y + height - logic::RAIL, y + height), (y, y + logic::RAIL))
        };
        strap_stack(&mut cell, strap_x[0], vss_rail)?;
        strap_stack(&mut cell, strap_x[1], vdd_rail)?;
    }
    let top = built.len() as i64 * height;
    let vss_strap = rect(strap_x[0], 0, strap_x[0] + STRAP_W, top)?;
    let vdd_strap = rect(strap_x[1], 0, strap_x[1] + STRAP_W, top)?;
    cell.add(tech::MET3, vss_strap);
    cell.add(tech::MET3, vdd_strap);

    // Buses over their rows
    for (index, net) in buses.iter().enumerate() {
        let (Some(low), Some(high)) = (bus_rows[index].first(), bus_rows[index].last()) else {
            return Err(Error::Layout(format!("{}: bus {} reaches no row", NAME, net)));
        };
        let x = bus_x(index);
        let bus = rect(x - BUS_W / 2, *low as i64 * height + logic::RAIL, x + BUS_W / 2, (*high as i64 + 1) * height - logic::RAIL)?;
        cell.add(tech::MET3, bus);
        if port_names.contains(net) {
            let middle = (bus.y0 + bus.y1) / 2;
            cell.pin(net, tech::MET3, rect(bus.x0, middle - BUS_W, bus.x1, middle + BUS_W)?, PinUse::Signal)?;
        }
    }
    cell.pin(VSS, tech::MET3, vss_strap, PinUse::Ground)?;
    cell.pin(VDD, tech::MET3, vdd_strap, PinUse::Power)?;

    check_gates_driven(&cell)?;

    // Bench stimulus and loads
    let stimulus = super::dig_bench::stimulus_spice();
    let body = stimulus.split_once('\n').map(|(_, rest)| rest).unwrap_or("");
    cell.design = Some(format!(
        "* {} bench stimulus and switch loads -- generated by eisen-loom {} ({}); do not edit\n{}{}",
        NAME,
        env!("CARGO_PKG_VERSION"),
        generator,
        body,
        super::dig_bench::loads_spice()
    ));
    cell.check()?;
    cell.normalize();
    Ok(cell)
}

fn check_gates_driven(cell: &Cell) -> Result<()> {
    for device in &cell.netlist.devices {
        if let Device::Mos { name, gate, .. } = device {
            let driven = cell.netlist.ports.contains(gate)
                || gate == VDD
                || cell.netlist.devices.iter().any(|other| matches!(other, Device::Mos { drain, source, .. } if drain == gate || source == gate));
            if !driven {
                return Err(Error::Layout(format!("{}: gate of {} on {} is not driven", NAME, name, gate)));
            }
        }
    }
    Ok(())
}

pub fn slice_pitch() -> i64 {
    logic::row_height(logic::WN, logic::WP)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell_with(gate: &str) -> Cell {
        let mut cell = Cell::new("t", &["a", "y", VDD, VSS], "test");
        for (name, model, drain, source, bulk) in [("N", "sky130_fd_pr__nfet_01v8", "y", VSS, VSS), ("P", "sky130_fd_pr__pfet_01v8", "y", VDD, VDD)] {
            cell.netlist.devices.push(Device::Mos {
                name: name.into(),
                model: model.into(),
                drain: drain.into(),
                gate: gate.into(),
                source: source.into(),
                bulk: bulk.into(),
                w_nm: 1000,
                l_nm: 150,
                nf: 1,
                m: 1,
            });
        }
        cell
    }

    #[test]
    fn gates_must_be_driven() {
        println!("a gate on a port, on vdd and on a driven net pass; one on a floating net fails");
        assert!(check_gates_driven(&cell_with("a")).is_ok());
        assert!(check_gates_driven(&cell_with(VDD)).is_ok());
        assert!(check_gates_driven(&cell_with("y")).is_ok());
        let error = check_gates_driven(&cell_with("floating")).unwrap_err().to_string();
        assert!(error.contains("floating is not driven"), "{}", error);
    }
}
