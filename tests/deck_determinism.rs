//! The cache key is the deck text, so a deck must be the same bytes every
//! time it is built from the same inputs.
use irsmith::cells;
use irsmith::deck::Kit;
use irsmith::point::Coded;
use irsmith::sim::characterise::{NamedPoint, Setup};
use std::path::Path;

#[test]
fn same_deck_bytes_every_time() {
    let kit = Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let all: Vec<&'static cells::CellDef> = cells::all().iter().collect();
    let p = NamedPoint { name: "p".into(), point: Coded([0.31, -0.7, 0.05, 1.0, -1.0, 0.2]) };
    let (setup, _, _) = Setup::from_kit(kit.clone(), root, all.clone()).unwrap();
    let first: Vec<String> = all.iter().map(|c| setup.deck(c, &p)).collect();
    for _ in 0..50 {
        let (s, _, _) = Setup::from_kit(kit.clone(), root, all.clone()).unwrap();
        for (k, c) in all.iter().enumerate() {
            assert_eq!(s.deck(c, &p), first[k], "deck of {} changed between builds", c.name);
        }
    }
    // A different point is a different deck (and so a different cache key).
    let q = NamedPoint { name: "p".into(), point: Coded([0.31, -0.7, 0.05, 0.9, -1.0, 0.2]) };
    assert_ne!(setup.deck(all[0], &q), first[0]);
}

#[test]
fn deck_text_does_not_depend_on_the_point_name() {
    let kit = Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let c = cells::find("inv_4").unwrap();
    let (setup, _, _) = Setup::from_kit(kit, root, vec![c]).unwrap();
    let x = Coded([0.1, 0.2, 0.3, 0.4, 0.5, 0.6]);
    let a = setup.deck(c, &NamedPoint { name: "train-03".into(), point: x });
    let b = setup.deck(c, &NamedPoint { name: "hold-11".into(), point: x });
    assert_eq!(a, b, "the same simulation must share one cache entry");
}
