//! dVth through BSIM4 delvto. The kit's subcircuits already set delvto from
//! corner switches through a geometry factor; the deck reads that value and
//! adds to it, never replaces it.
//!
//! Sign: a positive dVth raises |Vth| for both types. BSIM4 adds delvto to
//! the signed vth0, so an NMOS gets +delvto and a PMOS -delvto.
//!
//! Gain: delvto does not move the constant-current Vth one for one in these
//! model bins (the PMOS bin moves about 0.92 V per V). The maps below turn a
//! requested Vth shift into the delvto that gives it; the Id-Vg test
//! (tests/vth_shift.rs) checks the result within 2 mV.
use super::netlist::{Kind, Netlist};
use super::template::{fill, DELVTO};
use super::num;
use crate::point::Physical;

/// delvto (signed, as BSIM4 takes it) for a requested |Vth| shift.
pub fn delvto_for(kind: Kind, dvth: f64) -> f64 {
    match kind {
        Kind::N => DELVTO_PER_VTH_N * dvth,
        Kind::P => -DELVTO_PER_VTH_P * dvth,
    }
}

/// delvto per volt of constant-current Vth shift, NMOS.
pub const DELVTO_PER_VTH_N: f64 = 1.0 / 1.008;
/// delvto per volt of constant-current Vth shift, PMOS.
pub const DELVTO_PER_VTH_P: f64 = 1.0 / 0.906;

/// The .control lines that add the point's delvto to every device.
pub fn delvto_block(netlist: &Netlist, p: &Physical) -> String {
    let mut s = String::new();
    for (k, d) in netlist.devices.iter().enumerate() {
        let dv = match d.kind {
            Kind::N => p.dvth_n,
            Kind::P => p.dvth_p,
        };
        s.push_str(&fill(
            DELVTO,
            &[
                ("K", k.to_string()),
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
    }
}
