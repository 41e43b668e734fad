//! SplitMix64, the generator of Steele, Lea and Flood, "Fast Splittable
//! Pseudorandom Number Generators" (OOPSLA 2014), with the constants of its
//! widely used 64-bit reference form: add the golden-ratio increment
//! 0x9e3779b97f4a7c15 to the state, then mix with two xor-shift-multiply
//! rounds. Kept here, not taken from a crate, so the designs and hold-out
//! points never change with a dependency's version.

#[derive(Clone, Debug)]
pub struct SplitMix64 {
    state: u64,
}

impl SplitMix64 {
    pub fn new(seed: u64) -> SplitMix64 {
        SplitMix64 { state: seed }
    }

    pub fn next_u64(&mut self) -> u64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// Uniform in [0, 1) on the 2^-53 grid (top 53 bits).
    pub fn next_f64(&mut self) -> f64 {
        (self.next_u64() >> 11) as f64 * (1.0 / (1u64 << 53) as f64)
    }

    /// Uniform integer in [0, bound), exactly (rejection of the biased
    /// tail). Panics on bound == 0.
    pub fn below(&mut self, bound: u64) -> u64 {
        assert!(bound > 0, "SplitMix64::below(0)");
        // Largest multiple of bound that fits; reject draws at or above it.
        let zone = u64::MAX - (u64::MAX - bound + 1) % bound;
        loop {
            let v = self.next_u64();
            if v <= zone {
                return v % bound;
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reference_outputs_for_seed_zero() {
        // First outputs of the reference splitmix64 from state 0; they pin
        // the constants and shift widths.
        let mut g = SplitMix64::new(0);
        assert_eq!(g.next_u64(), 0xe220_a839_7b1d_cdaf);
        assert_eq!(g.next_u64(), 0x6e78_9e6a_a1b9_65f4);
        assert_eq!(g.next_u64(), 0x06c4_5d18_8009_454f);
    }

    #[test]
    fn f64_in_unit_interval_and_below_in_range() {
        let mut g = SplitMix64::new(123);
        for _ in 0..10_000 {
            let u = g.next_f64();
            assert!((0.0..1.0).contains(&u));
        }
        for bound in [1u64, 2, 3, 729, u64::MAX] {
            for _ in 0..200 {
                assert!(g.below(bound) < bound);
            }
        }
        // All residues of a small bound occur.
        let mut seen = [false; 3];
        for _ in 0..100 {
            seen[g.below(3) as usize] = true;
        }
        assert!(seen.iter().all(|s| *s));
    }

    #[test]
    #[should_panic(expected = "below(0)")]
    fn below_zero_panics() {
        SplitMix64::new(1).below(0);
    }
}
