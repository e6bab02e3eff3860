//! Bench dig stimulus and post step

use std::collections::BTreeSet;
use std::path::PathBuf;
use std::process::Command;

use eisen_loom::dac::dig_bench::{self, check, edge_ps, sample_ps, stimulus_spice, Waves, EDGE_PS, PERIOD_PS, STOP_PS};
use eisen_loom::dac::interface::{switch_pattern, DIG_CODES, SEGMENTS};

const VDD: f64 = 1.8;

#[derive(Clone, Copy)]
struct Ramp {
    delay_ps: i64,
    length_ps: i64,
}

/// Ramps of one output after a clock edge
#[derive(Clone, Copy)]
struct Drive {
    rise: Ramp,
    fall: Ramp,
}

const EVEN: Drive = Drive { rise: Ramp { delay_ps: 200, length_ps: 100 }, fall: Ramp { delay_ps: 200, length_ps: 100 } };

/// Output names in the order of the deck's wrdata line, without v()
fn output_names() -> Vec<String> {
    let sw = (0..SEGMENTS).rev().map(|index| format!("sw{}", index));
    let swb = (0..SEGMENTS).rev().map(|index| format!("swb{}", index));
    sw.chain(swb).collect()
}

/// Level of output `name` at each code, from switch_pattern
fn ideal_levels(name: &str) -> Vec<bool> {
    let (complement, index) = match name.strip_prefix("swb") {
        Some(index) => (true, index),
        None => (false, &name[2..]),
    };
    let index: usize = index.parse().unwrap();
    DIG_CODES.iter().map(|code| switch_pattern(*code)[index] != complement).collect()
}

/// Ramps of one wave: start, length, from and to volts
struct Wave {
    initial: f64,
    steps: Vec<(i64, i64, f64, f64)>,
}

impl Wave {
    fn at(&self, time: i64) -> f64 {
        let mut volts = self.initial;
        for &(start, length, from, to) in &self.steps {
            if time < start {
                break;
            }
            if time >= start + length {
                volts = to;
            } else {
                return from + (to - from) * (time - start) as f64 / length as f64;
            }
        }
        volts
    }
}

fn output_wave(levels: &[bool], drive: Drive) -> Wave {
    let volts = |level: bool| if level { VDD } else { 0.0 };
    let mut steps = Vec::new();
    for edge in 1..levels.len() {
        if levels[edge] != levels[edge - 1] {
            let ramp = if levels[edge] { drive.rise } else { drive.fall };
            steps.push((edge_ps(edge) + ramp.delay_ps, ramp.length_ps, volts(levels[edge - 1]), volts(levels[edge])));
        }
    }
    Wave { initial: volts(levels[0]), steps }
}

fn clock_wave(end_ps: i64) -> Wave {
    let mut steps = Vec::new();
    let mut edge = edge_ps(0);
    while edge < end_ps {
        steps.push((edge, EDGE_PS, 0.0, VDD));
        steps.push((edge + PERIOD_PS / 2, EDGE_PS, VDD, 0.0));
        edge += PERIOD_PS;
    }
    Wave { initial: 0.0, steps }
}

/// A number as wrdata writes it: a space or a minus, then eight decimals and a two-digit exponent
fn wrdata_number(value: f64) -> String {
    let text = format!("{:.8e}", value.abs());
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    let sign = if value < 0.0 { '-' } else { ' ' };
    format!("{}{}e{}{:02}", sign, mantissa, if exponent < 0 { '-' } else { '+' }, exponent.abs())
}

/// wrdata text of named waves up to `end_ps`, with a point at every corner of every ramp
fn wrdata(waves: &[(String, Wave)], end_ps: i64) -> String {
    let mut times = BTreeSet::from([0, end_ps]);
    for (_, wave) in waves {
        for &(start, length, _, _) in &wave.steps {
            times.extend([start, start + length]);
        }
    }
    let mut text: String = std::iter::once("time".to_string()).chain(waves.iter().map(|(name, _)| name.clone())).map(|name| format!(" {:<15}", name)).collect();
    text.push('\n');
    for time in times.into_iter().filter(|time| *time <= end_ps) {
        text.push_str(&format!("{} ", wrdata_number(time as f64 * 1e-12)));
        for (_, wave) in waves {
            text.push_str(&format!("{} ", wrdata_number(wave.at(time))));
        }
        text.push('\n');
    }
    text
}

/// File of ideal outputs, with levels and drive chosen per output
fn synthetic(levels: impl Fn(&str) -> Vec<bool>, drive: impl Fn(&str) -> Drive, end_ps: i64) -> String {
    let mut waves = vec![("v(clk)".to_string(), clock_wave(end_ps))];
    for name in output_names() {
        waves.push((format!("v({})", name), output_wave(&levels(&name), drive(&name))));
    }
    wrdata(&waves, end_ps)
}

fn ideal(drive: impl Fn(&str) -> Drive) -> String {
    synthetic(ideal_levels, drive, STOP_PS)
}

fn error_of(data: &str) -> String {
    match check(data, VDD) {
        Ok(figures) => panic!("accepted: {:?}", figures),
        Err(error) => error.to_string(),
    }
}

fn scratch(tag: &str) -> PathBuf {
    static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    let path = std::env::temp_dir().join(format!("eisen-dig-{}-{}-{}", tag, std::process::id(), call));
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

// Stimulus

#[test]
fn stimulus_text() {
    println!("stimulus: comment, parameters, clock and eight data sources");
    let text = stimulus_spice();
    let lines: Vec<&str> = text.lines().collect();
    assert!(lines[0].starts_with("* generated by eisen-loom bench dig-stimulus"), "{}", lines[0]);
    assert_eq!(lines[1], ".param dig_period = 20n");
    assert_eq!(lines[2], ".param dig_stop = 370n");
    assert_eq!(lines[3], "VCLK clk 0 PULSE(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)");
    for bit in 0..8 {
        assert_eq!(lines.iter().filter(|line| line.starts_with(&format!("VD{} d{} 0 PWL(0 ", bit, bit))).count(), 1, "VD{}", bit);
    }
    assert!(lines[4..].iter().all(|line| line.starts_with("VD") || line.starts_with("+ ")), "a line that is neither a source nor a continuation");
}

/// Runs the stimulus and 38 ideal outputs through RC loads in ngspice, then reads its real file
#[test]
fn ngspice_run_of_the_stimulus_and_ideal_outputs() {
    println!("ngspice: stimulus and 38 ideal outputs through 1 kohm and 20 fF");
    let dir = scratch("ngspice");
    std::fs::write(dir.join("stimulus.sp"), stimulus_spice()).unwrap();
    let mut deck = String::from("bench dig reader check\n.param vdd=1.8\n.include stimulus.sp\n");
    for name in output_names() {
        let levels = ideal_levels(&name);
        let volts = |level: bool| if level { "{vdd}" } else { "0" };
        deck.push_str(&format!("VI{} i{} 0 PWL(0 {}\n", name, name, volts(levels[0])));
        for edge in 1..levels.len() {
            if levels[edge] != levels[edge - 1] {
                let start = edge_ps(edge) + 300;
                deck.push_str(&format!("+ {}p {} {}p {}\n", start, volts(levels[edge - 1]), start + 100, volts(levels[edge])));
            }
        }
        deck.push_str(&format!("+ )\nR{} i{} {} 1k\nC{} {} 0 20f\n", name, name, name, name, name));
    }
    let columns: Vec<String> = ["clk", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0"].iter().map(|name| name.to_string()).chain(output_names()).map(|name| format!("v({})", name)).collect();
    deck.push_str(&format!(".control\ntran 10p 370n 0 50p\nset wr_singlescale\nset wr_vecnames\nwrdata dig.txt {}\n.endc\n.end\n", columns.join(" ")));
    std::fs::write(dir.join("dig.sp"), deck).unwrap();
    std::fs::write(dir.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    let run = Command::new("ngspice").args(["-b", "dig.sp"]).current_dir(&dir).env("OMP_NUM_THREADS", "1").output().unwrap();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stdout));
    let data = std::fs::read_to_string(dir.join("dig.txt")).unwrap();

    println!("the codes on d7 to d0 at each clock edge");
    let waves = Waves::parse(&data).unwrap();
    let data_columns: Vec<&[f64]> = (0..8).map(|bit| waves.column(&format!("v(d{})", bit)).unwrap()).collect();
    for (index, code) in DIG_CODES.iter().enumerate() {
        let edge = edge_ps(index) as f64 * 1e-12;
        for at in [edge - 9.8e-9, edge, edge + 9.8e-9] {
            let read: u8 = (0..8).map(|bit| ((waves.at(data_columns[bit], at).unwrap() > VDD / 2.0) as u8) << bit).sum();
            assert_eq!(read, *code, "code {} at {:e} s", index, at);
        }
    }

    println!("figures of the real file");
    let figures = check(&data, VDD).unwrap();
    for line in figures.lines() {
        println!("  {}", line);
    }
    assert_eq!(figures.code_errors, 0);
    assert!((figures.cross_min_v.unwrap() - VDD / 2.0).abs() < 0.01, "{}", figures.cross_min_v.unwrap());
    assert!(figures.skew_max_ps.unwrap() < 1.0, "{}", figures.skew_max_ps.unwrap());
    assert!((0.3..0.35).contains(&figures.delay_max_ns.unwrap()), "{}", figures.delay_max_ns.unwrap());
    std::fs::remove_dir_all(&dir).unwrap();
}

// Figures of synthetic files

#[test]
fn ideal_outputs_have_no_code_errors() {
    println!("ideal outputs");
    let figures = check(&ideal(|_| EVEN), VDD).unwrap();
    assert_eq!(figures.code_errors, 0);
    assert!((figures.cross_min_v.unwrap() - VDD / 2.0).abs() < 1e-6, "{}", figures.cross_min_v.unwrap());
    assert!(figures.skew_max_ps.unwrap().abs() < 1e-3, "{}", figures.skew_max_ps.unwrap());
    // Ramp mid-points 250 ps after the edge, the clock's 50 ps after it
    assert!((figures.delay_max_ns.unwrap() - 0.2).abs() < 1e-6, "{}", figures.delay_max_ns.unwrap());
    assert_eq!(figures.lines().len(), 5 + SEGMENTS);
}

#[test]
fn one_wrong_output_in_one_code() {
    // sw18 (t15) is low and swb18 high in every code but 0xFE (index 15), so a flip elsewhere asks for no crossing
    for output in ["sw18", "swb18"] {
        for (codes, expected) in [(vec![5], 1), (vec![0], 1), (vec![17], 1), (vec![0, 17], 2)] {
            println!("{} flipped in codes {:?}", output, codes);
            let levels = |name: &str| {
                let mut levels = ideal_levels(name);
                if name == output {
                    for &code in &codes {
                        levels[code] = !levels[code];
                    }
                }
                levels
            };
            let figures = check(&synthetic(levels, |_| EVEN, STOP_PS), VDD).unwrap();
            assert_eq!(figures.code_errors, expected, "{} in codes {:?}", output, codes);
        }
    }
}

/// The ideal file with one output replaced
fn with_wave(output: &str, wave: Wave) -> String {
    let mut waves = vec![("v(clk)".to_string(), clock_wave(STOP_PS))];
    let mut replacement = Some(wave);
    for name in output_names() {
        let wave = if name == output { replacement.take().unwrap() } else { output_wave(&ideal_levels(&name), EVEN) };
        waves.push((format!("v({})", name), wave));
    }
    wrdata(&waves, STOP_PS)
}

#[test]
fn an_output_at_half_vdd_is_wrong() {
    // Hold sw18 or swb18 flat at `level` around the sample of code 5, then return it before edge 15
    let away = |from: f64, level: f64| Wave {
        initial: from,
        steps: vec![(edge_ps(5) + 19_000, 100, from, level), (edge_ps(6) + 200, 100, level, from)],
    };
    for (output, from, level, expected) in [
        ("sw18", 0.0, 0.9, 1),
        ("sw18", 0.0, 0.9001, 1),
        ("sw18", 0.0, 0.8999, 0),
        ("swb18", VDD, 0.9, 1),
        ("swb18", VDD, 0.8999, 1),
        ("swb18", VDD, 0.9001, 0),
    ] {
        println!("{} at {} V in code 5", output, level);
        let mut wave = away(from, level);
        wave.steps.extend(output_wave(&ideal_levels(output), EVEN).steps);
        let figures = check(&with_wave(output, wave), VDD).unwrap();
        assert_eq!(figures.code_errors, expected, "{} at {} V", output, level);
    }
}

// Hand calculation: sw rises 0 to vdd in 100 ps from t1 and swb falls vdd to 0 in 300 ps from
// t2 = t1 + 50 ps. With x = t - t1, x / 100 = 1 - (x - 50) / 300 gives 3x = 350 - x, so x = 87.5 ps,
// within both ramps, and the two meet at 0.875 vdd = 1.575 V.
#[test]
fn crossing_of_a_fast_rise_and_a_slow_fall() {
    println!("crossing by hand: 1.575 V");
    let drive = Drive { rise: Ramp { delay_ps: 200, length_ps: 100 }, fall: Ramp { delay_ps: 250, length_ps: 300 } };
    let figures = check(&ideal(|_| drive), VDD).unwrap();
    println!("cross_min_v = {:.6}", figures.cross_min_v.unwrap());
    assert!((figures.cross_min_v.unwrap() - 1.575).abs() < 1e-3, "{}", figures.cross_min_v.unwrap());
    for (pair, volts) in figures.cross_min_pair_v.iter().enumerate() {
        let volts = volts.unwrap();
        assert!((volts - 1.575).abs() < 1e-3, "sw{}: {}", pair, volts);
    }

    // Every pair meets at 287.5 ps, so the pairs' skew is 0; rising outputs pass vdd/2 at 250 ps
    // and falling ones at 250 + 150 = 400 ps, so the outputs' skew is 150 ps
    println!("skew 0 ps between pairs, 150 ps between outputs");
    assert!(figures.skew_max_ps.unwrap().abs() < 0.01, "{}", figures.skew_max_ps.unwrap());
    assert!((figures.output_skew_max_ps.unwrap() - 150.0).abs() < 0.01, "{}", figures.output_skew_max_ps.unwrap());
}

// All pairs cross 250 ps after the edge, except two: the late pair (delay 230 ps) crosses at
// 280 ps and the early one (delay 170 ps) at 220 ps. Both change at edge 1, so the skew is 60 ps.
// The latest output crosses vdd/2 280 ps after the edge and 230 ps after the clock, at 50 ps.
#[test]
fn skew_and_delay_of_two_outputs_in_both_orders() {
    let late = Drive { rise: Ramp { delay_ps: 230, length_ps: 100 }, fall: Ramp { delay_ps: 230, length_ps: 100 } };
    let early = Drive { rise: Ramp { delay_ps: 170, length_ps: 100 }, fall: Ramp { delay_ps: 170, length_ps: 100 } };
    for (first, second) in [(late, early), (early, late)] {
        println!("pair 0 delay {} ps, pair 1 delay {} ps", first.rise.delay_ps, second.rise.delay_ps);
        let drive = |name: &str| match name {
            "sw0" | "swb0" => first,
            "sw1" | "swb1" => second,
            _ => EVEN,
        };
        let figures = check(&ideal(drive), VDD).unwrap();
        assert!((figures.skew_max_ps.unwrap() - 60.0).abs() < 0.01, "{}", figures.skew_max_ps.unwrap());
        assert!((figures.output_skew_max_ps.unwrap() - 60.0).abs() < 0.01, "{}", figures.output_skew_max_ps.unwrap());
        assert!((figures.delay_max_ns.unwrap() - 0.23).abs() < 1e-5, "{}", figures.delay_max_ns.unwrap());
        assert_eq!(figures.code_errors, 0);
    }
}

// With every ramp 100 ps long and the fall 50 ps after the rise, x / 100 = 1 - (x - 50) / 100 gives
// x = 75 ps and 0.75 vdd = 1.35 V. A fall 20 ps after the rise gives x = 60 ps and 1.08 V, one 30 ps
// after it x = 65 ps and 1.17 V.
#[test]
fn least_crossing_of_two_pairs_in_both_orders() {
    let high = Drive { rise: Ramp { delay_ps: 200, length_ps: 100 }, fall: Ramp { delay_ps: 250, length_ps: 100 } };
    let lowest = Drive { fall: Ramp { delay_ps: 220, length_ps: 100 }, ..high };
    let lower = Drive { fall: Ramp { delay_ps: 230, length_ps: 100 }, ..high };
    for (lowest_pair, lower_pair) in [(2usize, 5usize), (5, 2)] {
        println!("1.08 V on sw{}, 1.17 V on sw{}", lowest_pair, lower_pair);
        let drive = |name: &str| {
            let pair: usize = name.trim_start_matches("swb").trim_start_matches("sw").parse().unwrap();
            if pair == lowest_pair {
                lowest
            } else if pair == lower_pair {
                lower
            } else {
                high
            }
        };
        let figures = check(&ideal(drive), VDD).unwrap();
        assert!((figures.cross_min_v.unwrap() - 1.08).abs() < 1e-3, "{}", figures.cross_min_v.unwrap());
        assert!((figures.cross_min_pair_v[lowest_pair].unwrap() - 1.08).abs() < 1e-3);
        assert!((figures.cross_min_pair_v[lower_pair].unwrap() - 1.17).abs() < 1e-3);
        assert!((figures.cross_min_pair_v[0].unwrap() - 1.35).abs() < 1e-3);
    }
}

// sw3 and swb3 meet at 1.35 V where sw3 rises (its rise 50 ps before swb3's fall) and at 1.08 V
// where it falls (its fall 20 ps after swb3's rise), as in the case above
#[test]
fn least_crossing_of_one_pair_over_its_edges_in_both_orders() {
    let rise = Ramp { delay_ps: 200, length_ps: 100 };
    let first = Drive { rise, fall: Ramp { delay_ps: 220, length_ps: 100 } };
    let second = Drive { rise, fall: Ramp { delay_ps: 250, length_ps: 100 } };
    for (sw, swb, rising, falling) in [(first, second, 1.35, 1.08), (second, first, 1.08, 1.35)] {
        println!("sw3 rising at {} V, falling at {} V", rising, falling);
        let drive = |name: &str| match name {
            "sw3" => sw,
            "swb3" => swb,
            _ => EVEN,
        };
        let figures = check(&ideal(drive), VDD).unwrap();
        assert!((figures.cross_min_pair_v[3].unwrap() - 1.08).abs() < 1e-3, "{}", figures.cross_min_pair_v[3].unwrap());
    }
}

// Files that must fail

#[test]
fn file_cut_before_the_last_sample() {
    let last = sample_ps(DIG_CODES.len() - 1);
    println!("file ending at the last sample, {} ps", last);
    assert!(check(&synthetic(ideal_levels, |_| EVEN, last), VDD).is_ok());
    for end in [last - 1, last - 100, sample_ps(10)] {
        println!("file ending at {} ps", end);
        let message = error_of(&synthetic(ideal_levels, |_| EVEN, end));
        assert!(message.contains("before the last sample"), "{}", message);
    }
}

/// The ideal file with line `number` (1 is the header) changed by `change`
fn with_line(number: usize, change: impl Fn(&str) -> String) -> String {
    let text = ideal(|_| EVEN);
    let lines: Vec<String> = text.lines().enumerate().map(|(index, line)| if index + 1 == number { change(line) } else { line.to_string() }).collect();
    lines.join("\n") + "\n"
}

type Change = Box<dyn Fn(&str) -> String>;

#[test]
fn garbled_lines() {
    let cases: [(&str, Change); 6] = [
        ("a field that is not a number", Box::new(|line: &str| line.replacen("e+00", "e+0x", 1))),
        ("nan", Box::new(|line: &str| line.replacen(" 0.00000000e+00", " nan", 1))),
        ("inf", Box::new(|line: &str| line.replacen(" 0.00000000e+00", " inf", 1))),
        ("a missing field", Box::new(|line: &str| line.rsplit_once(' ').unwrap().0.trim_end().rsplit_once(' ').unwrap().0.to_string())),
        ("an extra field", Box::new(|line: &str| format!("{} 1.0", line))),
        ("an empty line", Box::new(|_: &str| String::new())),
    ];
    for (what, change) in cases {
        println!("line 20 with {}", what);
        let message = error_of(&with_line(20, change));
        assert!(message.contains("line 20"), "{}: {}", what, message);
    }

    println!("a time that does not increase");
    let text = ideal(|_| EVEN);
    let mut lines: Vec<&str> = text.lines().collect();
    lines.swap(30, 31);
    let message = error_of(&(lines.join("\n") + "\n"));
    assert!(message.contains("line 32") && message.contains("does not increase"), "{}", message);
    lines.swap(30, 31);
    lines[31] = lines[30];
    let message = error_of(&(lines.join("\n") + "\n"));
    assert!(message.contains("line 32"), "{}", message);

    println!("empty file, header alone, header without time");
    assert!(error_of("").contains("empty"));
    assert!(error_of("\n \n").contains("empty"));
    let header = text.lines().next().unwrap().to_string() + "\n";
    assert!(error_of(&header).contains("no rows"));
    assert!(error_of(&with_line(1, |line| line.replacen("time", "tame", 1))).contains("line 1"));
    assert!(error_of(&with_line(1, |line| line.replacen("v(sw3)", "v(sw4)", 1))).contains("twice"));
}

#[test]
fn missing_columns() {
    for column in ["v(clk)", "v(sw18)", "v(sw0)", "v(swb7)", "v(swb0)"] {
        println!("without {}", column);
        let waves: Vec<(String, Wave)> = std::iter::once(("v(clk)".to_string(), clock_wave(STOP_PS)))
            .chain(output_names().into_iter().map(|name| (format!("v({})", name), output_wave(&ideal_levels(&name), EVEN))))
            .filter(|(name, _)| name != column)
            .collect();
        let message = error_of(&wrdata(&waves, STOP_PS));
        assert!(message.contains(&format!("column {} is missing", column)), "{}", message);
    }

    println!("names in capitals are the same columns");
    let capitals = with_line(1, |line| line.to_uppercase());
    assert_eq!(check(&capitals, VDD).unwrap().code_errors, 0);
}

#[test]
fn a_pair_that_never_switches() {
    for pair in [3usize, 18] {
        println!("sw{} and swb{} held at code 0: codes wrong, their edges left out of the timing", pair, pair);
        let levels = |name: &str| {
            let levels = ideal_levels(name);
            if name == format!("sw{}", pair) || name == format!("swb{}", pair) {
                vec![levels[0]; levels.len()]
            } else {
                levels
            }
        };
        let figures = check(&synthetic(levels, |_| EVEN, STOP_PS), VDD).unwrap();
        assert!(figures.code_errors >= 1, "{}", figures.code_errors);
        assert_eq!(figures.cross_min_pair_v[pair], None);
        assert_eq!(figures.cross_min_v, None);
        let lines = figures.lines();
        assert!(lines[0].starts_with("code_errors = "));
        assert!(!lines.iter().any(|line| line.starts_with("cross_min_v")), "{:?}", lines);
    }

    println!("swb3 alone held high: codes wrong");
    let levels = |name: &str| {
        let levels = ideal_levels(name);
        if name == "swb3" {
            vec![true; levels.len()]
        } else {
            levels
        }
    };
    assert!(check(&synthetic(levels, |_| EVEN, STOP_PS), VDD).unwrap().code_errors >= 1);
}

#[test]
fn a_pair_that_switches_before_its_edge() {
    // Right at every sample, but sw3 and swb3 move 0.15 ns before the edge that loads the code, so
    // no crossing falls in the edge's window: undecided, so an error
    println!("pair 3 switching 0.15 ns early");
    let early = Drive { rise: Ramp { delay_ps: -150, length_ps: 100 }, fall: Ramp { delay_ps: -150, length_ps: 100 } };
    let drive = |name: &str| if name == "sw3" || name == "swb3" { early } else { EVEN };
    let message = error_of(&ideal(drive));
    assert!(message.contains("v(sw3) and v(swb3) should switch"), "{}", message);
}

#[test]
fn vdd_must_be_positive() {
    println!("vdd 0, negative and nan");
    let data = ideal(|_| EVEN);
    for vdd in [0.0, -1.8, f64::NAN] {
        assert!(check(&data, vdd).is_err(), "{}", vdd);
    }
}

#[test]
fn wrdata_numbers_are_written_as_ngspice_writes_them() {
    println!("number format of the generator");
    assert_eq!(wrdata_number(0.0), " 0.00000000e+00");
    assert_eq!(wrdata_number(6.498e-7), " 6.49800000e-07");
    assert_eq!(wrdata_number(-0.2905292204), "-2.90529220e-01");
    assert_eq!(dig_bench::FIRST_EDGE_PS + DIG_CODES.len() as i64 * PERIOD_PS, STOP_PS);
}

// Command line

fn bin() -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_eisen-loom"));
    command.current_dir(env!("CARGO_MANIFEST_DIR")).env_remove("SIGNOFF_VDD");
    command
}

/// Exit code, stdout and stderr lines
fn run(command: &mut Command) -> (i32, Vec<String>, Vec<String>) {
    let output = command.output().unwrap();
    let lines = |bytes: &[u8]| String::from_utf8_lossy(bytes).lines().map(|line| line.to_string()).collect();
    (output.status.code().unwrap_or(-1), lines(&output.stdout), lines(&output.stderr))
}

fn data_file(text: &str) -> PathBuf {
    let path = scratch("cli").join("dig.txt");
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn cli_prints_the_figures() {
    let path = data_file(&ideal(|_| EVEN));
    for (flag, variable) in [(Some("1.8"), None), (None, Some("1.8")), (Some("1.8"), Some("garbled"))] {
        println!("bench dig with --vdd {:?} and SIGNOFF_VDD {:?}", flag, variable);
        let mut command = bin();
        command.args(["bench", "dig", "--data"]).arg(&path);
        if let Some(vdd) = flag {
            command.args(["--vdd", vdd]);
        }
        if let Some(vdd) = variable {
            command.env("SIGNOFF_VDD", vdd);
        }
        let (code, out, errors) = run(&mut command);
        assert_eq!(code, 0, "{:?}", errors);
        assert_eq!(out[0], "code_errors = 0");
        assert_eq!(out.len(), 5 + SEGMENTS);
        assert!(out.iter().all(|line| line.split_once(" = ").is_some_and(|(_, value)| value.parse::<f64>().is_ok())), "{:?}", out);
        assert!(out.contains(&"cross_min_sw18_v = 0.9000".to_string()), "{:?}", out);
    }
    std::fs::remove_dir_all(path.parent().unwrap()).unwrap();
}

#[test]
fn cli_refusals() {
    let good = data_file(&ideal(|_| EVEN));
    let cut = data_file(&synthetic(ideal_levels, |_| EVEN, 300_000));
    let missing = scratch("cli").join("nosuch.txt");
    let cases: Vec<(&str, Vec<String>, Option<&str>, &str)> = vec![
        ("no --vdd and no SIGNOFF_VDD", vec!["--data".into(), good.display().to_string()], None, "--vdd"),
        ("SIGNOFF_VDD garbled", vec!["--data".into(), good.display().to_string()], Some("1.8V"), "SIGNOFF_VDD"),
        ("--vdd 0", vec!["--data".into(), good.display().to_string(), "--vdd".into(), "0".into()], None, "--vdd"),
        ("--vdd -1.8", vec!["--data".into(), good.display().to_string(), "--vdd".into(), "-1.8".into()], None, "--vdd"),
        ("a missing data file", vec!["--data".into(), missing.display().to_string(), "--vdd".into(), "1.8".into()], None, "nosuch.txt"),
        ("a file cut at 300 ns", vec!["--data".into(), cut.display().to_string(), "--vdd".into(), "1.8".into()], None, "before the last sample"),
        ("no --data", vec!["--vdd".into(), "1.8".into()], None, "--data"),
    ];
    for (what, args, variable, named) in cases {
        println!("bench dig with {}", what);
        let mut command = bin();
        command.args(["bench", "dig"]).args(&args);
        if let Some(vdd) = variable {
            command.env("SIGNOFF_VDD", vdd);
        }
        let (code, out, errors) = run(&mut command);
        assert_eq!(code, 2, "{}: {:?}", what, errors);
        assert!(out.is_empty(), "{}: {:?}", what, out);
        assert_eq!(errors.len(), 1, "{}: {:?}", what, errors);
        assert!(errors[0].contains(named), "{}: '{}' does not name {}", what, errors[0], named);
    }
    for path in [good, cut, missing] {
        std::fs::remove_dir_all(path.parent().unwrap()).unwrap();
    }
}

#[test]
fn cli_prints_the_stimulus() {
    println!("bench dig-stimulus");
    let (code, out, errors) = run(bin().args(["bench", "dig-stimulus"]));
    assert_eq!(code, 0, "{:?}", errors);
    assert_eq!(out.join("\n") + "\n", stimulus_spice());
}
