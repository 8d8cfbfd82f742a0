use azuslope::build::{build, build_comparator};
use azuslope::layout::gds_dates;
use gds21::GdsLibrary;
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

/// Every file under `root`, by its path below it.
fn files(root: &Path) -> BTreeMap<String, Vec<u8>> {
    let mut found = BTreeMap::new();
    let mut folders = vec![root.to_path_buf()];
    while let Some(folder) = folders.pop() {
        for entry in fs::read_dir(&folder).unwrap_or_else(|e| panic!("{}: {e}", folder.display())) {
            let path = entry.unwrap().path();
            if path.is_dir() {
                folders.push(path);
            } else {
                let name = path.strip_prefix(root).unwrap().display().to_string();
                found.insert(name, fs::read(&path).unwrap());
            }
        }
    }
    found
}

fn build_into(folder: &Path) -> (String, BTreeMap<String, Vec<u8>>) {
    if folder.exists() {
        fs::remove_dir_all(folder).unwrap();
    }
    let mut report = build(Path::new("specs/rampgen.toml"), folder).unwrap_or_else(|e| panic!("{}: {e}", folder.display()));
    report.push_str(&build_comparator(Path::new("specs/comparator.toml"), folder).unwrap_or_else(|e| panic!("{}: {e}", folder.display())));
    (report, files(folder))
}

/// Two builds, one after the other (each takes seconds, so clock dates would differ), give the same
/// bytes in every view, and every GDS carries the fixed date.
#[test]
fn two_builds_give_the_same_bytes() {
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("reproducible");
    let (first_report, first) = build_into(&root.join("first"));
    let (second_report, second) = build_into(&root.join("second"));
    assert_eq!(first_report, second_report);
    assert_eq!(first.keys().collect::<Vec<_>>(), second.keys().collect::<Vec<_>>());

    // GDS and LEF of every cell
    for view in ["gds/ota.gds", "gds/rampgen.gds", "gds/comparator.gds", "lef/ota.lef", "lef/rampgen.lef", "lef/comparator.lef"] {
        assert!(first.contains_key(view), "{view} not built");
    }
    let differ: Vec<&String> = first.iter().filter(|(name, bytes)| second[*name] != **bytes).map(|(name, _)| name).collect();
    assert!(differ.is_empty(), "differ between the builds: {differ:?}");

    let fixed = gds_dates().unwrap();
    assert_eq!(fixed.encode(), [1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0]);
    for name in first.keys().filter(|name| name.ends_with(".gds")) {
        let library = GdsLibrary::load(root.join("first").join(name)).unwrap_or_else(|e| panic!("{name}: {e:?}"));
        assert_eq!(library.dates, fixed, "{name}: library dates");
        for cell in &library.structs {
            assert_eq!(cell.dates, fixed, "{name}: dates of {}", cell.name);
        }
    }
}
