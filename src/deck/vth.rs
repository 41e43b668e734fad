//! dVth through BSIM4 delvto. The kit's subcircuits already set delvto from
//! corner switches through a geometry factor; the deck reads that value and
//! adds to it, never replaces it.
//!
//! Sign: a positive dVth raises |Vth| for both types. BSIM4 adds delvto to
//! the signed vth0, so an NMOS gets +delvto and a PMOS -delvto.
//!
//! Gain: delvto does not move the constant-current Vth (|Id| = 100 nA * W/L
//! at |Vds| = 50 mV) one for one in these models, and for the PMOS not at a
//! constant rate: at W 1.0 L 0.15 um a 100 mV delvto moves |Vth| by 89.8 mV
//! when it lowers |Vth| and by 91.6 mV when it raises it, and up to 2 %
//! more at L ratio 1.10. The best constant PMOS gain still leaves 2.1 mV of
//! error somewhere on the +-100 mV x L/W corner set, so each type gets a
//! quadratic |delvto| = a1 * dVth + a2 * dVth^2. The coefficients are a
//! least-squares fit over the nominal geometry and the four L ratio
//! 1.00/1.10 x W ratio 0.90/1.10 corners (a fit at nominal alone leaves
//! the PMOS at 2.0 mV at L 1.10 W 1.10), from raw delvto of -140..140 mV
//! in 20 mV steps, tt, 25 C (`check::vth::calibrate`). The Id-Vg test
//! (tests/vth_shift.rs) re-runs that calibration and checks every shift
//! within 2 mV.
use super::netlist::{Kind, Netlist};
use super::template::{fill, DELVTO};
use super::num;
use crate::point::Physical;

/// delvto (signed, as BSIM4 takes it) for a requested |Vth| shift.
pub fn delvto_for(kind: Kind, dvth: f64) -> f64 {
    match kind {
        Kind::N => DELVTO_PER_VTH_N * dvth + DELVTO_PER_VTH2_N * dvth * dvth,
        Kind::P => -(DELVTO_PER_VTH_P * dvth + DELVTO_PER_VTH2_P * dvth * dvth),
    }
}

/// |delvto| per volt of constant-current Vth shift, NMOS (linear term).
pub const DELVTO_PER_VTH_N: f64 = 0.98986;
/// Quadratic term of the NMOS map (1/V).
pub const DELVTO_PER_VTH2_N: f64 = -0.02765;
/// |delvto| per volt of constant-current Vth shift, PMOS (linear term).
pub const DELVTO_PER_VTH_P: f64 = 1.09411;
/// Quadratic term of the PMOS map (1/V).
pub const DELVTO_PER_VTH2_P: f64 = -0.11115;

/// The .control lines that add the point's delvto to every device.
pub fn delvto_block(netlist: &Netlist, p: &Physical) -> String {
    delvto_block_for(netlist, p, "xdut", 0)
}

/// The same for the instance `inst` of the cell, numbering the control
/// variables from `first` (a deck with several instances gives each its own).
pub fn delvto_block_for(netlist: &Netlist, p: &Physical, inst: &str, first: usize) -> String {
    let mut s = String::new();
    for (k, d) in netlist.devices.iter().enumerate() {
        let dv = match d.kind {
            Kind::N => p.dvth_n,
            Kind::P => p.dvth_p,
        };
        s.push_str(&fill(
            DELVTO,
            &[
                ("K", (first + k).to_string()),
                ("INST", inst.to_string()),
                ("DEV", d.name.to_lowercase()),
                ("MODEL", d.model.clone()),
                ("SHIFT", num(delvto_for(d.kind, dv))),
            ],
        ));
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn positive_shift_raises_magnitude_for_both_types() {
        assert!(delvto_for(Kind::N, 0.1) > 0.0);
        assert!(delvto_for(Kind::P, 0.1) < 0.0, "PMOS vth0 is negative: a higher |Vth| is a negative delvto");
        assert_eq!(delvto_for(Kind::N, 0.0), 0.0);
        // The quadratic term never turns the sign over the +-100 mV range.
        for k in -10..=10 {
            let dv = k as f64 * 0.01;
            if k != 0 {
                assert_eq!(delvto_for(Kind::N, dv).signum(), dv.signum(), "{dv}");
                assert_eq!(delvto_for(Kind::P, dv).signum(), -dv.signum(), "{dv}");
            }
        }
    }
}
