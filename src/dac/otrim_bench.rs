//! Bench otrim_dc post step

use crate::error::{Error, Result};

/// Codes of txdac8_otrim
pub const CODES: usize = 64;
/// Held output voltages, V
pub const HELD_V: [f64; 2] = [1.75, 1.8];
/// Slack of codes and voltages
const SLACK: f64 = 1e-6;
/// Step 0x1F to 0x20
const MID_CODE: usize = 31;
/// Missing codes a message names
const NAMED_CODES: usize = 8;

fn bad(message: String) -> Error {
    Error::Value(message)
}

#[derive(Debug, Clone, PartialEq)]
pub struct OtrimFigures {
    pub code0_max_na: f64,
    pub code1_min_ua: f64,
    pub code1_max_ua: f64,
    pub code63_min_ua: f64,
    pub mean_step_ua: f64,
    /// Steps over their voltage's mean step
    pub step_min_rel: f64,
    pub step_max_rel: f64,
    /// Step 0x1F to 0x20 at 1.75 V
    pub step_mid_rel: f64,
}

impl OtrimFigures {
    /// `name = value` lines
    pub fn lines(&self) -> Vec<String> {
        vec![
            format!("code0_max_na = {:.6e}", self.code0_max_na),
            format!("code1_min_ua = {:.6}", self.code1_min_ua),
            format!("code1_max_ua = {:.6}", self.code1_max_ua),
            format!("code63_min_ua = {:.6}", self.code63_min_ua),
            format!("mean_step_ua = {:.6}", self.mean_step_ua),
            format!("step_min_rel = {:.6}", self.step_min_rel),
            format!("step_max_rel = {:.6}", self.step_max_rel),
            format!("step_mid_rel = {:.6}", self.step_mid_rel),
        ]
    }
}

/// Currents per held voltage and code, A
fn sweeps(data: &str) -> Result<[Vec<f64>; 2]> {
    if data.trim().is_empty() {
        return Err(bad("the file is empty".to_string()));
    }
    let mut currents = [vec![0.0; CODES], vec![0.0; CODES]];
    let mut lines_read: [Vec<Option<usize>>; 2] = [vec![None; CODES], vec![None; CODES]];
    for (index, line) in data.lines().enumerate() {
        let number = index + 1;
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.is_empty() {
            continue;
        }
        if fields.len() != 3 {
            return Err(bad(format!("line {}: {} fields where code, v(out) and iout make 3", number, fields.len())));
        }
        let mut values = [0.0; 3];
        for (value, field) in values.iter_mut().zip(&fields) {
            *value = field.parse::<f64>().map_err(|_| bad(format!("line {}: '{}' is not a number", number, field)))?;
        }
        let [code, volts, amps] = values;

        let whole = code.round();
        if !((code - whole).abs() <= SLACK && whole >= 0.0 && whole < CODES as f64) {
            return Err(bad(format!("line {}: code {} is not a whole number from 0 to {}", number, fields[0], CODES - 1)));
        }
        let code = whole as usize;
        let held = HELD_V.iter().position(|held| (volts - held).abs() <= SLACK).ok_or_else(|| {
            bad(format!("line {}: v(out) of {} V is a third voltage, neither {} nor {} V", number, fields[1], HELD_V[0], HELD_V[1]))
        })?;
        if !amps.is_finite() {
            return Err(bad(format!("line {}: iout '{}' is not finite", number, fields[2])));
        }
        if let Some(first) = lines_read[held][code] {
            return Err(bad(format!("line {}: code {} at {} V repeats line {}", number, code, HELD_V[held], first)));
        }
        lines_read[held][code] = Some(number);
        currents[held][code] = amps;
    }

    // Every code at both voltages
    for (held, read) in HELD_V.iter().zip(&lines_read) {
        let missing: Vec<usize> = (0..CODES).filter(|code| read[*code].is_none()).collect();
        if missing.len() == CODES {
            return Err(bad(format!("the voltage {} V is missing", held)));
        }
        if !missing.is_empty() {
            let mut named = missing.iter().take(NAMED_CODES).map(|code| code.to_string()).collect::<Vec<_>>().join(", ");
            if missing.len() > NAMED_CODES {
                named.push_str(&format!(" and {} more", missing.len() - NAMED_CODES));
            }
            let (noun, verb) = if missing.len() == 1 { ("code", "is") } else { ("codes", "are") };
            return Err(bad(format!("at {} V, {} {} {} missing", held, noun, named, verb)));
        }
    }
    Ok(currents)
}

/// Figures from `otrim.txt`
pub fn figures(data: &str) -> Result<OtrimFigures> {
    let currents = sweeps(data)?;
    let last = CODES - 1;

    let mut means = [0.0; 2];
    for ((mean, sweep), held) in means.iter_mut().zip(&currents).zip(HELD_V) {
        *mean = (sweep[last] - sweep[0]) / last as f64;
        if !(*mean > 0.0 && mean.is_finite()) {
            return Err(bad(format!("at {} V the mean step (I({}) - I(0)) / {} is {:.6} uA, not positive", held, last, last, *mean * 1e6)));
        }
    }

    // Steps over their own mean
    let mut step_min_rel = f64::INFINITY;
    let mut step_max_rel = f64::NEG_INFINITY;
    for (sweep, mean) in currents.iter().zip(means) {
        for pair in sweep.windows(2) {
            let relative = (pair[1] - pair[0]) / mean;
            step_min_rel = step_min_rel.min(relative);
            step_max_rel = step_max_rel.max(relative);
        }
    }

    let [low, high] = &currents;
    Ok(OtrimFigures {
        code0_max_na: low[0].max(high[0]) * 1e9,
        code1_min_ua: low[1].min(high[1]) * 1e6,
        code1_max_ua: low[1].max(high[1]) * 1e6,
        code63_min_ua: low[last].min(high[last]) * 1e6,
        mean_step_ua: means[0].min(means[1]) * 1e6,
        step_min_rel,
        step_max_rel,
        step_mid_rel: (low[MID_CODE + 1] - low[MID_CODE]) / means[0],
    })
}

/// `name = value` lines from `otrim.txt`
pub fn check(data: &str) -> Result<Vec<String>> {
    Ok(figures(data)?.lines())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Step that keeps the mean
    const BALANCE: usize = 40;

    fn ideal() -> [Vec<f64>; 2] {
        let sweep: Vec<f64> = (0..CODES).map(|code| code as f64 * 1e-6).collect();
        [sweep.clone(), sweep]
    }

    /// ngspice exponent format
    fn spice(value: f64) -> String {
        let text = format!("{:.8e}", value);
        let (mantissa, exponent) = text.split_once('e').unwrap();
        let exponent: i32 = exponent.parse().unwrap();
        format!("{:>11}e{}{:02}", mantissa, if exponent < 0 { '-' } else { '+' }, exponent.abs())
    }

    fn text(sweeps: &[Vec<f64>; 2]) -> String {
        let mut text = String::new();
        for (held, sweep) in HELD_V.iter().zip(sweeps) {
            for (code, amps) in sweep.iter().enumerate() {
                text.push_str(&format!("{} {} {}\n", spice(code as f64), spice(*held), spice(*amps)));
            }
        }
        text
    }

    fn read(sweeps: &[Vec<f64>; 2]) -> OtrimFigures {
        figures(&text(sweeps)).unwrap()
    }

    /// Set step `code` to `code + 1`, keeping the mean
    fn set_step(sweeps: &mut [Vec<f64>; 2], held: usize, code: usize, ua: f64) {
        let sweep = &mut sweeps[held];
        let change = ua * 1e-6 - (sweep[code + 1] - sweep[code]);
        if code < BALANCE {
            sweep[code + 1..=BALANCE].iter_mut().for_each(|amps| *amps += change);
        } else {
            sweep[BALANCE + 1..=code].iter_mut().for_each(|amps| *amps -= change);
        }
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-6
    }

    fn refusal(data: &str) -> String {
        match figures(data) {
            Err(Error::Value(message)) => message,
            other => panic!("not refused: {:?}", other),
        }
    }

    #[test]
    fn ideal_data_reads_one_unit_per_code() {
        println!("ideal 1 uA steps");
        let lines = check(&text(&ideal())).unwrap();
        assert_eq!(
            lines,
            [
                "code0_max_na = 0.000000e0",
                "code1_min_ua = 1.000000",
                "code1_max_ua = 1.000000",
                "code63_min_ua = 63.000000",
                "mean_step_ua = 1.000000",
                "step_min_rel = 1.000000",
                "step_max_rel = 1.000000",
                "step_mid_rel = 1.000000",
            ]
        );

        println!("blank lines and a tail without a newline");
        let spaced = text(&ideal()).replace("\n", "\n\n");
        assert_eq!(check(spaced.trim_end()).unwrap(), lines);
    }

    #[test]
    fn a_step_just_past_half_the_mean() {
        for (ua, below) in [(0.499, true), (0.501, false)] {
            println!("one step of {} uA", ua);
            let mut sweeps = ideal();
            set_step(&mut sweeps, 0, 20, ua);
            let figures = read(&sweeps);
            assert!(close(figures.mean_step_ua, 1.0), "{:?}", figures);
            assert!(close(figures.step_min_rel, ua), "{:?}", figures);
            assert_eq!(figures.step_min_rel < 0.5, below);
        }
    }

    #[test]
    fn the_least_and_greatest_steps_in_any_order() {
        let places: [[(usize, usize); 2]; 5] = [
            [(0, 10), (0, 50)],
            [(1, 10), (1, 50)],
            [(0, 20), (1, 20)],
            [(0, 10), (1, 50)],
            [(1, 10), (0, 50)],
        ];
        for place in places {
            for (short, long) in [([0.6, 0.7], [1.4, 1.3]), ([0.7, 0.6], [1.3, 1.4])] {
                println!("steps {:?} and {:?} at {:?}", short, long, place);
                let mut sweeps = ideal();
                for ((held, code), ua) in place.iter().zip(short) {
                    set_step(&mut sweeps, *held, *code, ua);
                }
                assert!(close(read(&sweeps).step_min_rel, 0.6));

                let mut sweeps = ideal();
                for ((held, code), ua) in place.iter().zip(long) {
                    set_step(&mut sweeps, *held, *code, ua);
                }
                assert!(close(read(&sweeps).step_max_rel, 1.4));
            }
        }
    }

    #[test]
    fn code_extremes_in_either_order_of_voltages() {
        for (first, second) in [(0, 1), (1, 0)] {
            println!("extremes at {} V and {} V", HELD_V[first], HELD_V[second]);
            let mut sweeps = ideal();
            sweeps[first][0] = 10.01e-9;
            sweeps[second][0] = 2e-9;
            sweeps[first][1] = 0.79e-6;
            sweeps[second][1] = 1.26e-6;
            sweeps[first][63] = 49.9e-6;
            let figures = read(&sweeps);
            assert!(close(figures.code0_max_na, 10.01), "{:?}", figures);
            assert!(close(figures.code1_min_ua, 0.79), "{:?}", figures);
            assert!(close(figures.code1_max_ua, 1.26), "{:?}", figures);
            assert!(close(figures.code63_min_ua, 49.9), "{:?}", figures);
        }
    }

    #[test]
    fn bad_files_are_refused() {
        let good = text(&ideal());
        let lines: Vec<&str> = good.lines().collect();
        let without = |numbers: &[usize]| lines.iter().enumerate().filter(|(index, _)| !numbers.contains(&(index + 1))).map(|(_, line)| format!("{}\n", line)).collect::<String>();
        let replaced = |number: usize, line: &str| {
            let mut all: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
            all[number - 1] = line.to_string();
            all.join("\n")
        };
        let mut descending = ideal();
        descending[1].reverse();
        let cases: Vec<(&str, String, &str)> = vec![
            ("a missing code", without(&[18]), "at 1.75 V, code 17 is missing"),
            ("missing codes", without(&[66, 67]), "at 1.8 V, codes 1, 2 are missing"),
            ("a repeated code", format!("{}{}\n", good, lines[70]), "line 129: code 6 at 1.8 V repeats line 71"),
            ("a word for a number", replaced(5, "  4.00000000e+00  abc  4.00000000e-06"), "line 5: 'abc' is not a number"),
            ("a line of two numbers", replaced(9, "  8.00000000e+00  1.75000000e+00"), "line 9: 2 fields"),
            ("a third voltage", format!("{} 0.00000000e+00  1.70000000e+00  0.00000000e+00\n", good), "line 129: v(out) of 1.70000000e+00 V is a third voltage"),
            ("a missing voltage", lines[..64].join("\n"), "the voltage 1.8 V is missing"),
            ("an empty file", String::new(), "the file is empty"),
            ("a blank file", " \n\n".to_string(), "the file is empty"),
            ("a non-integer code", replaced(12, "  1.05000000e+01  1.75000000e+00  1.10000000e-05"), "line 12: code 1.05000000e+01 is not a whole number from 0 to 63"),
            ("a code past 63", format!("{}  6.40000000e+01  1.75000000e+00  6.40000000e-05\n", good), "line 129: code 6.40000000e+01"),
            ("a current that is not finite", replaced(3, "  2.00000000e+00  1.75000000e+00  nan"), "line 3: iout 'nan' is not finite"),
            ("a negative mean step", text(&descending), "at 1.8 V the mean step (I(63) - I(0)) / 63 is -1.000000 uA, not positive"),
        ];
        for (what, data, message) in cases {
            println!("{}", what);
            let refused = refusal(&data);
            assert!(refused.starts_with(message), "{}: '{}'", what, refused);
        }
    }

    #[test]
    fn figures_of_a_hand_worked_sweep() {
        println!("hand-worked sweeps, mean steps 1 and 1.25 uA");
        let low_ua = [
            0.002, 0.9, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0,
            8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0, 15.0,
            16.0, 17.0, 18.0, 19.0, 19.5, 21.0, 22.0, 23.0,
            24.0, 25.0, 26.0, 27.0, 28.0, 29.0, 30.0, 31.0,
            32.3, 33.0, 34.0, 35.0, 36.0, 37.0, 38.0, 39.0,
            40.0, 41.0, 42.0, 43.0, 44.0, 45.0, 46.0, 47.0,
            48.0, 49.0, 50.0, 51.0, 52.0, 53.0, 54.0, 55.0,
            56.0, 57.0, 58.0, 59.0, 60.0, 61.0, 62.0, 63.002,
        ];
        let high_ua = [
            0.005, 1.2, 2.5, 3.75, 5.0, 6.25, 7.5, 8.75,
            10.0, 11.25, 13.25, 14.25, 15.25, 16.25, 17.5, 18.75,
            20.0, 21.25, 22.5, 23.75, 25.0, 26.25, 27.5, 28.75,
            30.0, 31.25, 32.5, 33.75, 35.0, 36.25, 37.5, 38.75,
            40.0, 41.25, 42.5, 43.75, 45.0, 46.25, 47.5, 48.75,
            50.0, 51.25, 52.5, 53.75, 55.0, 56.25, 57.5, 58.75,
            60.0, 61.25, 62.5, 63.75, 65.0, 66.25, 67.5, 68.75,
            70.0, 71.25, 72.5, 73.75, 75.0, 76.25, 77.5, 78.755,
        ];
        let amps = |sweep: [f64; CODES]| sweep.iter().map(|ua| ua * 1e-6).collect::<Vec<f64>>();
        let lines = check(&text(&[amps(low_ua), amps(high_ua)])).unwrap();
        assert_eq!(
            lines,
            [
                "code0_max_na = 5.000000e0",
                "code1_min_ua = 0.900000",
                "code1_max_ua = 1.200000",
                "code63_min_ua = 63.002000",
                "mean_step_ua = 1.000000",
                "step_min_rel = 0.500000",
                "step_max_rel = 1.600000",
                "step_mid_rel = 1.300000",
            ]
        );
    }
}
