//! A variant point as `irsmith predict` takes it: in physical terms
//! (`--dvth-p 50mV --l-n 1.05`, unnamed variables nominal) or as six coded
//! values (`--point`), never both. Every value is checked against its range
//! before anything is read or written, and named by its variable when it is
//! not a number or out of range.
use crate::point::{Coded, Physical, DVTH_HALF_RANGE_V, L_RATIO_MAX, L_RATIO_MIN, NVAR, W_RATIO_MAX, W_RATIO_MIN};

/// A value this close past an end of its range (in its own unit: V or
/// ratio) is taken as the end: it is rounding in a unit conversion, not a
/// request outside the fitted range.
const RANGE_EPS: f64 = 1e-12;

/// One of the six variables, in the order of `point::VAR_NAMES`.
#[derive(Clone, Copy, Debug)]
pub struct Var {
    /// The physical option of `predict`.
    pub flag: &'static str,
    /// Its name in messages.
    pub label: &'static str,
    /// The range in physical units (V for dVth, a ratio for L and W).
    pub lo: f64,
    pub hi: f64,
    /// The nominal value in physical units.
    pub nominal: f64,
    /// A threshold-voltage shift (given with a unit) or a ratio.
    pub volts: bool,
}

pub const VARS: [Var; NVAR] = [
    Var { flag: "--dvth-p", label: "dVth P", lo: -DVTH_HALF_RANGE_V, hi: DVTH_HALF_RANGE_V, nominal: 0.0, volts: true },
    Var { flag: "--dvth-n", label: "dVth N", lo: -DVTH_HALF_RANGE_V, hi: DVTH_HALF_RANGE_V, nominal: 0.0, volts: true },
    Var { flag: "--l-p", label: "L ratio P", lo: L_RATIO_MIN, hi: L_RATIO_MAX, nominal: 1.0, volts: false },
    Var { flag: "--l-n", label: "L ratio N", lo: L_RATIO_MIN, hi: L_RATIO_MAX, nominal: 1.0, volts: false },
    Var { flag: "--w-p", label: "W ratio P", lo: W_RATIO_MIN, hi: W_RATIO_MAX, nominal: 1.0, volts: false },
    Var { flag: "--w-n", label: "W ratio N", lo: W_RATIO_MIN, hi: W_RATIO_MAX, nominal: 1.0, volts: false },
];

/// The text `predict --help` ends with. A test checks that its numbers are
/// those of `point`'s ranges and of `Coded::NOMINAL`.
pub const PREDICT_HELP: &str = "\
The variant point, in physical terms (each option optional; an unnamed one is nominal):
  --dvth-p, --dvth-n  threshold-voltage shift of every PMOS / NMOS, with its unit (mV or V),
                      -100 mV .. +100 mV, nominal 0 mV; positive raises |Vth| (slower)
  --l-p, --l-n        channel-length ratio of every PMOS / NMOS to the drawn length,
                      1.00 .. 1.10, nominal 1.00 (the kit has no model bin below L = 0.15 um)
  --w-p, --w-n        channel-width ratio of every PMOS / NMOS to the drawn width,
                      0.90 .. 1.10, nominal 1.00
or in coded units, --point x1,x2,x3,x4,x5,x6 (the same order), each in -1 .. 1:
  dVth = 100 mV * x, L ratio = 1.05 + 0.05 * x, W ratio = 1.00 + 0.10 * x.
The two forms are exclusive.
Nominal point: physical dVth P 0 mV, dVth N 0 mV, L ratio P 1.00, L ratio N 1.00, W ratio P 1.00,
W ratio N 1.00; coded (0, 0, -1, -1, 0, 0). Note that the nominal L is -1 in coded units.
Files go to <out>/lib/ at the nominal point and to <out>/lib-variants/<name>/ elsewhere
(<name> is derived from the point), unless --lib-dir is given.";

/// The point options of `predict` as typed.
#[derive(Clone, Debug, Default)]
pub struct PointArgs {
    /// `--point`: six coded values.
    pub point: Vec<String>,
    /// The physical options in `VARS` order.
    pub physical: [Option<String>; NVAR],
}

/// Parse a threshold-voltage shift with its unit (`50mV`, `-0.02V`) into
/// volts. A bare number is refused: 0.05 and 50 differ by 1000 in meaning.
pub fn parse_dvth(flag: &str, text: &str) -> Result<f64, String> {
    let t = text.trim();
    let (num, scale) = if let Some(n) = t.strip_suffix("mV").or_else(|| t.strip_suffix("mv")) {
        (n.trim(), 1e-3)
    } else if let Some(n) = t.strip_suffix('V').or_else(|| t.strip_suffix('v')) {
        (n.trim(), 1.0)
    } else {
        return match t.parse::<f64>() {
            Ok(v) if !v.is_finite() => Err(format!("{flag} {t}: not a number")),
            Ok(_) => Err(format!("{flag} {t}: give the unit, mV or V (e.g. {flag} {t}mV)")),
            Err(_) => Err(format!("{flag} '{t}': not a voltage; give a number and its unit, mV or V (e.g. {flag} 50mV)")),
        };
    };
    let v: f64 = num.parse().map_err(|_| format!("{flag} '{t}': cannot read '{num}' as a number; give a number and its unit, mV or V (e.g. {flag} 50mV)"))?;
    if !v.is_finite() {
        return Err(format!("{flag} {t}: not a number"));
    }
    // Divide rather than multiply by 1e-3: 100/1000 is exactly the nearest
    // double to 0.1, the end of the range.
    Ok(if scale == 1.0 { v } else { v / 1000.0 })
}

/// Parse a length or width ratio.
pub fn parse_ratio(flag: &str, text: &str) -> Result<f64, String> {
    let t = text.trim();
    let v: f64 = t.parse().map_err(|_| format!("{flag} '{t}': cannot read it as a ratio (e.g. {flag} 1.05)"))?;
    if !v.is_finite() {
        return Err(format!("{flag} {t}: not a number"));
    }
    Ok(v)
}

fn range_text(v: &Var) -> String {
    if v.volts {
        format!("{:+.0} mV .. {:+.0} mV", v.lo * 1e3, v.hi * 1e3)
    } else {
        format!("{:.2} .. {:.2}", v.lo, v.hi)
    }
}

/// Snap a coded value within rounding of -1, 0 or 1 onto it, so a point
/// given physically at a range end or at nominal is exactly that point (the
/// nominal point is compared exactly elsewhere).
fn snap(c: f64) -> f64 {
    for k in [-1.0, 0.0, 1.0] {
        if (c - k).abs() <= 1e-9 {
            return k;
        }
    }
    c
}

/// The coded point of the options: nominal when none is given.
pub fn resolve(a: &PointArgs) -> Result<Coded, String> {
    let any_physical = a.physical.iter().any(|p| p.is_some());
    if !a.point.is_empty() && any_physical {
        let given: Vec<&str> = VARS.iter().zip(a.physical.iter()).filter(|(_, p)| p.is_some()).map(|(v, _)| v.flag).collect();
        return Err(format!("give the point either as --point (coded) or as --dvth-p/--dvth-n/--l-p/--l-n/--w-p/--w-n (physical), not both (got --point and {})", given.join(", ")));
    }
    if !a.point.is_empty() {
        return coded_point(&a.point);
    }
    let mut p = [0.0; NVAR];
    for (k, v) in VARS.iter().enumerate() {
        p[k] = match &a.physical[k] {
            None => v.nominal,
            Some(t) => {
                let x = if v.volts { parse_dvth(v.flag, t)? } else { parse_ratio(v.flag, t)? };
                if x < v.lo - RANGE_EPS || x > v.hi + RANGE_EPS {
                    return Err(format!("{} {}: {} is outside its range {}", v.flag, t.trim(), v.label, range_text(v)));
                }
                x
            }
        };
    }
    let ph = Physical { dvth_p: p[0], dvth_n: p[1], l_ratio_p: p[2], l_ratio_n: p[3], w_ratio_p: p[4], w_ratio_n: p[5] };
    let c = ph.to_coded();
    Ok(Coded(c.0.map(|x| snap(x).clamp(-1.0, 1.0))))
}

/// Six coded values, each named by its variable when it does not read, is
/// not a number or is outside [-1, 1].
pub fn coded_point(vals: &[String]) -> Result<Coded, String> {
    if vals.len() != NVAR {
        return Err(format!("--point needs 6 coded values (dVth P, dVth N, L ratio P, L ratio N, W ratio P, W ratio N), got {}", vals.len()));
    }
    let mut x = [0.0; NVAR];
    for (k, (t, v)) in vals.iter().zip(VARS.iter()).enumerate() {
        let t = t.trim();
        let name = format!("--point x{} ({})", k + 1, v.label);
        let c: f64 = t.parse().map_err(|_| format!("{name}: cannot read '{t}' as a number"))?;
        if !c.is_finite() {
            return Err(format!("{name} = {t}: not a number"));
        }
        if !(-1.0 - RANGE_EPS..=1.0 + RANGE_EPS).contains(&c) {
            return Err(format!("{name} = {t}: outside the coded range -1 .. 1 ({} {})", v.label, range_text(v)));
        }
        x[k] = c.clamp(-1.0, 1.0);
    }
    Ok(Coded(x))
}

/// A number rounded to `decimals` places, printed without trailing zeros
/// and without a negative zero.
fn short(v: f64, decimals: i32) -> String {
    let s = 10f64.powi(decimals);
    let r = (v * s).round() / s + 0.0;
    format!("{r}")
}

/// The point in physical terms, e.g. "dVth P +50 mV, dVth N 0 mV, L ratio P
/// 1.00, L ratio N 1.05, W ratio P 1.00, W ratio N 1.00".
pub fn describe_physical(x: &Coded) -> String {
    let p = x.to_physical();
    let v = [p.dvth_p, p.dvth_n, p.l_ratio_p, p.l_ratio_n, p.w_ratio_p, p.w_ratio_n];
    VARS.iter()
        .zip(v.iter())
        .map(|(var, val)| {
            if var.volts {
                let mv = short(val * 1e3, 6);
                format!("{} {}{mv} mV", var.label, if *val > 0.0 && mv != "0" { "+" } else { "" })
            } else {
                let r = short(*val, 9);
                // At least two decimals, as ratios are usually written.
                let r = if r.contains('.') && r.split('.').nth(1).map_or(0, |d| d.len()) >= 2 { r } else { format!("{:.2}", val) };
                format!("{} {r}", var.label)
            }
        })
        .collect::<Vec<_>>()
        .join(", ")
}

/// The point in coded units, e.g. "(0.5, 0, -1, 0, 0, 0)".
pub fn describe_coded(x: &Coded) -> String {
    format!("({})", x.0.iter().map(|v| short(*v, 9)).collect::<Vec<_>>().join(", "))
}

/// The name of a variant, derived from its physical point: every variable
/// in order, dVth in mV, '-' written 'm' and '.' written 'p' so the name is
/// a Liberty and file-system word, e.g. vtp50_vtn0_lp1_ln1p05_wp1_wn1. None
/// at the nominal point, whose library keeps the nominal name.
pub fn variant_name(x: &Coded) -> Option<String> {
    if *x == Coded::NOMINAL {
        return None;
    }
    let p = x.to_physical();
    let word = |v: f64, decimals: i32| short(v, decimals).replace('-', "m").replace('.', "p");
    Some(format!(
        "vtp{}_vtn{}_lp{}_ln{}_wp{}_wn{}",
        word(p.dvth_p * 1e3, 6),
        word(p.dvth_n * 1e3, 6),
        word(p.l_ratio_p, 9),
        word(p.l_ratio_n, 9),
        word(p.w_ratio_p, 9),
        word(p.w_ratio_n, 9)
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn phys(k: usize, text: &str) -> PointArgs {
        let mut a = PointArgs::default();
        a.physical[k] = Some(text.to_string());
        a
    }

    fn close(a: &Coded, b: [f64; NVAR]) -> bool {
        a.0.iter().zip(b.iter()).all(|(x, y)| (x - y).abs() < 1e-12)
    }

    #[test]
    fn the_users_example_gives_the_coded_point() {
        // "PMOS +50 mV, NMOS L ratio 1.05": the nominal L is -1 coded, so
        // only x1 and x4 move.
        let mut a = phys(0, "50mV");
        a.physical[3] = Some("1.05".into());
        let c = resolve(&a).unwrap();
        assert!(close(&c, [0.5, 0.0, -1.0, 0.0, 0.0, 0.0]), "{:?}", c.0);
        assert_eq!(describe_coded(&c), "(0.5, 0, -1, 0, 0, 0)");
        assert_eq!(describe_physical(&c), "dVth P +50 mV, dVth N 0 mV, L ratio P 1.00, L ratio N 1.05, W ratio P 1.00, W ratio N 1.00");
    }

    #[test]
    fn the_full_example_of_the_help() {
        let mut a = PointArgs::default();
        for (k, t) in ["50mV", "-20mV", "1.05", "1.00", "0.95", "1.10"].iter().enumerate() {
            a.physical[k] = Some(t.to_string());
        }
        let c = resolve(&a).unwrap();
        assert!(close(&c, [0.5, -0.2, 0.0, -1.0, -0.5, 1.0]), "{:?}", c.0);
        assert_eq!(variant_name(&c).unwrap(), "vtp50_vtnm20_lp1p05_ln1_wp0p95_wn1p1");
    }

    #[test]
    fn nothing_given_is_nominal_and_nominal_given_is_nominal_exactly() {
        assert_eq!(resolve(&PointArgs::default()).unwrap(), Coded::NOMINAL);
        let mut a = PointArgs::default();
        for (k, t) in ["0mV", "0V", "1.00", "1", "1.0", "1.00"].iter().enumerate() {
            a.physical[k] = Some(t.to_string());
        }
        assert_eq!(resolve(&a).unwrap(), Coded::NOMINAL);
        assert_eq!(variant_name(&Coded::NOMINAL), None);
        assert_eq!(describe_coded(&Coded::NOMINAL), "(0, 0, -1, -1, 0, 0)");
    }

    #[test]
    fn each_variable_just_inside_and_just_past_each_end() {
        // (inside low, past low, inside high, past high) as typed.
        let cases: [[&str; 4]; NVAR] = [
            ["-100mV", "-100.001mV", "100mV", "100.001mV"],
            ["-0.1V", "-0.100001V", "0.1V", "0.100001V"],
            ["1.00", "0.99999", "1.10", "1.10001"],
            ["1.0", "0.99999", "1.1", "1.10001"],
            ["0.90", "0.89999", "1.10", "1.10001"],
            ["0.9", "0.89999", "1.1", "1.10001"],
        ];
        for (k, c) in cases.iter().enumerate() {
            let lo = resolve(&phys(k, c[0])).unwrap_or_else(|e| panic!("{} {}: {e}", VARS[k].flag, c[0]));
            assert_eq!(lo.0[k], -1.0, "{} {}", VARS[k].flag, c[0]);
            let hi = resolve(&phys(k, c[2])).unwrap_or_else(|e| panic!("{} {}: {e}", VARS[k].flag, c[2]));
            assert_eq!(hi.0[k], 1.0, "{} {}", VARS[k].flag, c[2]);
            for past in [c[1], c[3]] {
                let e = resolve(&phys(k, past)).unwrap_err();
                assert!(e.contains(VARS[k].flag) && e.contains(VARS[k].label) && e.contains("outside its range"), "{e}");
                assert!(e.contains(&range_text(&VARS[k])), "{e}");
            }
        }
        assert!(resolve(&phys(0, "-100.001mV")).unwrap_err().contains("-100 mV .. +100 mV"));
        assert!(resolve(&phys(2, "0.99999")).unwrap_err().contains("1.00 .. 1.10"));
        assert!(resolve(&phys(5, "1.10001")).unwrap_err().contains("0.90 .. 1.10"));
    }

    #[test]
    fn nan_and_inf_are_not_a_number_not_out_of_range() {
        for k in 0..NVAR {
            let texts: &[&str] = if VARS[k].volts { &["NaNmV", "nanV", "infmV", "-infV", "NaN"] } else { &["NaN", "inf", "-inf"] };
            for t in texts {
                let e = resolve(&phys(k, t)).unwrap_err();
                assert!(e.contains("not a number") && e.contains(VARS[k].flag) && !e.contains("outside"), "{t}: {e}");
            }
        }
    }

    #[test]
    fn dvth_needs_its_unit() {
        for t in ["50", "-20", "0.05", "0"] {
            let e = resolve(&phys(0, t)).unwrap_err();
            assert!(e.contains("give the unit") && e.contains("mV") && e.contains("--dvth-p"), "{t}: {e}");
        }
        assert!(resolve(&phys(1, "fiftymV")).unwrap_err().contains("cannot read"));
        assert!(resolve(&phys(1, "50mA")).unwrap_err().contains("not a voltage"));
        assert_eq!(parse_dvth("--dvth-p", "50mV").unwrap(), 0.05);
        assert_eq!(parse_dvth("--dvth-p", "50 mV").unwrap(), 0.05);
        assert_eq!(parse_dvth("--dvth-p", "-0.02V").unwrap(), -0.02);
        assert_eq!(parse_dvth("--dvth-p", "100mV").unwrap(), DVTH_HALF_RANGE_V);
        assert!(parse_ratio("--l-p", "1.05x").unwrap_err().contains("cannot read"));
    }

    #[test]
    fn both_forms_given_is_an_error() {
        let mut a = phys(4, "0.95");
        a.point = ["0", "0", "-1", "-1", "0", "0"].iter().map(|s| s.to_string()).collect();
        let e = resolve(&a).unwrap_err();
        assert!(e.contains("not both") && e.contains("--w-p"), "{e}");
    }

    #[test]
    fn coded_point_each_coordinate_named() {
        let base = ["0", "0", "-1", "-1", "0", "0"];
        let with = |k: usize, t: &str| -> Vec<String> {
            let mut v: Vec<String> = base.iter().map(|s| s.to_string()).collect();
            v[k] = t.to_string();
            v
        };
        assert_eq!(coded_point(&with(0, "0")).unwrap(), Coded::NOMINAL);
        for k in 0..NVAR {
            let x = format!("x{}", k + 1);
            for inside in ["-1", "1", "-0.99999", "0.99999"] {
                assert!(coded_point(&with(k, inside)).is_ok(), "{x} {inside}");
            }
            for past in ["-1.00001", "1.00001"] {
                let e = coded_point(&with(k, past)).unwrap_err();
                assert!(e.contains(&x) && e.contains(VARS[k].label) && e.contains("outside the coded range"), "{e}");
            }
            for nan in ["NaN", "inf", "-inf"] {
                let e = coded_point(&with(k, nan)).unwrap_err();
                assert!(e.contains(&x) && e.contains("not a number") && !e.contains("outside"), "{e}");
            }
            let e = coded_point(&with(k, "abc")).unwrap_err();
            assert!(e.contains(&x) && e.contains("cannot read"), "{e}");
        }
        assert!(coded_point(&base[..5].iter().map(|s| s.to_string()).collect::<Vec<_>>()).unwrap_err().contains("got 5"));
    }

    #[test]
    fn the_natural_guess_is_not_the_nominal_l() {
        // The trial that found this: all zeros sets both L ratios to 1.05,
        // and the point printed back says so.
        let c = coded_point(&["0.5", "0", "0", "0", "0", "0"].map(String::from)).unwrap();
        assert!(describe_physical(&c).contains("L ratio P 1.05, L ratio N 1.05"), "{}", describe_physical(&c));
    }

    #[test]
    fn variant_names_differ_for_different_points_and_are_words() {
        let a = Coded([0.5, 0.0, -1.0, 0.0, 0.0, 0.0]);
        let b = Coded([0.5, 0.0, -1.0, 0.0, 0.0, 0.1]);
        let c = Coded([-0.5, 0.0, -1.0, 0.0, 0.0, 0.0]);
        let (na, nb, nc) = (variant_name(&a).unwrap(), variant_name(&b).unwrap(), variant_name(&c).unwrap());
        assert_eq!(na, "vtp50_vtn0_lp1_ln1p05_wp1_wn1");
        assert_ne!(na, nb);
        assert_ne!(na, nc);
        for n in [&na, &nb, &nc] {
            assert!(n.chars().all(|ch| ch.is_ascii_alphanumeric() || ch == '_'), "{n}");
        }
        let odd = Coded([1.0 / 3.0, 0.0, -1.0, -1.0, 0.0, 0.0]);
        assert_eq!(variant_name(&odd).unwrap(), "vtp33p333333_vtn0_lp1_ln1_wp1_wn1");
    }

    #[test]
    fn the_help_states_the_ranges_and_the_nominal_point() {
        for v in VARS {
            assert!(PREDICT_HELP.contains(v.flag), "{}", v.flag);
            assert!(PREDICT_HELP.contains(&range_text(&v)), "{}", range_text(&v));
        }
        assert!(PREDICT_HELP.contains(&format!("coded {}", describe_coded(&Coded::NOMINAL))));
        let nominal_physical = describe_physical(&Coded::NOMINAL);
        assert!(PREDICT_HELP.replace('\n', " ").contains(&nominal_physical), "{nominal_physical}");
        // The conversion rules it states.
        let p = Coded([1.0, 0.0, 1.0, 0.0, 1.0, 0.0]).to_physical();
        assert!((p.dvth_p - 0.100).abs() < 1e-15 && (p.l_ratio_p - (1.05 + 0.05)).abs() < 1e-12 && (p.w_ratio_p - 1.10).abs() < 1e-12);
        assert!(PREDICT_HELP.contains("mV or V"));
    }
}
