//! A cell's footprint from the kit's LEF, read in place: the MACRO's
//! `SIZE w BY h ;` in um. This is the area a Liberty `area` means (the
//! cell's placement footprint), not a sum of gate areas.

/// The area w*h (um^2) of MACRO `macro_name` in `lef_text`. An error names
/// the macro when it is missing, when it has no SIZE, more than one, or a
/// SIZE line that is not `SIZE <w> BY <h> ;` with two positive numbers.
pub fn lef_area(lef_text: &str, macro_name: &str) -> Result<f64, String> {
    let mut inside = false;
    let mut size: Option<f64> = None;
    for (ln, raw) in lef_text.lines().enumerate() {
        // A LEF comment runs from '#' to the end of the line.
        let line = raw.split('#').next().unwrap_or("");
        let t: Vec<&str> = line.split_whitespace().collect();
        if !inside {
            inside = t.len() == 2 && t[0] == "MACRO" && t[1] == macro_name;
            continue;
        }
        match t.as_slice() {
            ["END", name] if *name == macro_name => {
                return size.ok_or_else(|| format!("LEF MACRO {macro_name} has no SIZE"));
            }
            ["MACRO", other] => return Err(format!("LEF MACRO {macro_name} has no END before MACRO {other} (line {})", ln + 1)),
            ["SIZE", ..] => {
                let at = || format!("LEF MACRO {macro_name}, line {}: cannot read '{}' as SIZE <w> BY <h> ;", ln + 1, line.trim());
                let ["SIZE", w, "BY", h, ";"] = t.as_slice() else { return Err(at()) };
                let (w, h): (f64, f64) = (w.parse().map_err(|_| at())?, h.parse().map_err(|_| at())?);
                if !(w.is_finite() && h.is_finite() && w > 0.0 && h > 0.0) {
                    return Err(at());
                }
                if size.replace(w * h).is_some() {
                    return Err(format!("LEF MACRO {macro_name} has a second SIZE (line {})", ln + 1));
                }
            }
            _ => {}
        }
    }
    if inside {
        Err(format!("LEF MACRO {macro_name} has no END {macro_name}"))
    } else {
        Err(format!("LEF has no MACRO {macro_name}"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "VERSION 5.7 ;\nMACRO sky130_fd_sc_hd__a\n  CLASS CORE ;\n  SIZE 3.680 BY 2.720 ;\n  PIN A\n    DIRECTION INPUT ;\n  END A\nEND sky130_fd_sc_hd__a\nMACRO sky130_fd_sc_hd__inv_4\n  CLASS CORE ;\n  ORIGIN 0.000 0.000 ;\n  SIZE 2.300 BY 2.720 ; # a comment\n  SITE unithd ;\n  PIN Y\n  END Y\nEND sky130_fd_sc_hd__inv_4\nEND LIBRARY\n";

    #[test]
    fn size_of_the_named_macro() {
        assert!((lef_area(LEF, "sky130_fd_sc_hd__inv_4").unwrap() - 6.256).abs() < 1e-12);
        assert!((lef_area(LEF, "sky130_fd_sc_hd__a").unwrap() - 3.68 * 2.72).abs() < 1e-12);
    }

    #[test]
    fn missing_or_garbled_is_an_error_naming_the_macro() {
        let e = lef_area(LEF, "sky130_fd_sc_hd__inv").unwrap_err();
        assert_eq!(e, "LEF has no MACRO sky130_fd_sc_hd__inv", "a name's prefix is not the macro");
        for (bad, what) in [
            (LEF.replace("SIZE 2.300 BY 2.720 ;", "SIZE 2.300 2.720 ;"), "cannot read 'SIZE 2.300 2.720 ;'"),
            (LEF.replace("SIZE 2.300 BY 2.720 ;", "SIZE 2.3OO BY 2.720 ;"), "cannot read"),
            (LEF.replace("SIZE 2.300 BY 2.720 ;", "SIZE 2.300 BY 0 ;"), "cannot read"),
            (LEF.replace("SIZE 2.300 BY 2.720 ;", "SIZE 2.300 BY 2.720"), "cannot read"),
            (LEF.replace("  SIZE 2.300 BY 2.720 ; # a comment\n", ""), "has no SIZE"),
            (LEF.replace("  SITE unithd ;", "  SIZE 2.300 BY 2.720 ;"), "second SIZE"),
            (LEF.replace("END sky130_fd_sc_hd__inv_4\n", ""), "no END sky130_fd_sc_hd__inv_4"),
        ] {
            let e = lef_area(&bad, "sky130_fd_sc_hd__inv_4").unwrap_err();
            assert!(e.contains(what) && e.contains("sky130_fd_sc_hd__inv_4"), "{e} should mention {what}");
        }
        // The SIZE of the macro before is not taken for a macro without one.
        let e = lef_area(&LEF.replace("  SIZE 2.300 BY 2.720 ; # a comment\n", ""), "sky130_fd_sc_hd__inv_4").unwrap_err();
        assert!(e.contains("no SIZE"), "{e}");
    }

    /// The kit's own LEF, read in place: the footprints of the committed
    /// cells and of the two new netlists.
    #[test]
    fn kit_lef_areas() {
        let k = crate::deck::Kit::locate(crate::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT");
        let text = std::fs::read_to_string(&k.lef).unwrap();
        for (cell, w, h) in [("inv_4", 2.30, 2.72), ("mux2i_1", 3.68, 2.72), ("nand2_1", 1.38, 2.72), ("nand3_1", 1.84, 2.72), ("o21ai_1", 1.84, 2.72), ("xnor2_1", 3.22, 2.72)] {
            let a = lef_area(&text, &format!("sky130_fd_sc_hd__{cell}")).unwrap();
            assert!((a - w * h).abs() < 1e-9, "{cell}: {a}");
        }
        assert!((lef_area(&text, "sky130_fd_sc_hd__inv_4").unwrap() - 6.256).abs() < 1e-9);
    }
}
