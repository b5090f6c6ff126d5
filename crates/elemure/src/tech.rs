//! Layers and design rules read from the kit

use std::collections::BTreeMap;
use std::env;
use std::fs;
use std::path::{Path, PathBuf};

use crate::geom::{snap_up, Nm};

/// Kits that Elemure can draw for, with the folder name under $PDK_ROOT.
pub const KNOWN_KITS: &[&str] = &["ihp-sg13g2"];

const LAYER_TABLE: &str = "libs.tech/klayout/tech/sg13g2.lyp";
const RULE_TABLE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";

#[derive(Debug, thiserror::Error)]
pub enum TechError {
    #[error("PDK_ROOT is not set; point it at the folder that holds the kit")]
    NoPdkRoot,
    #[error("unknown kit '{0}'; Elemure draws for: {list}", list = KNOWN_KITS.join(", "))]
    UnknownKit(String),
    #[error("kit file missing: {0}")]
    MissingFile(PathBuf),
    #[error("kit file {file} is garbled: {detail}")]
    Garbled { file: PathBuf, detail: String },
    #[error("layer '{0}' is not in the kit's layer table")]
    MissingLayer(String),
    #[error("rule '{0}' is not in the kit's rule table")]
    MissingRule(String),
    #[error("rule '{name}' in the kit's rule table is not a number: {value}")]
    RuleNotNumber { name: String, value: String },
}

/// GDS layer and datatype.
pub type LayerNumber = (i16, i16);

/// A layer of the kit's layer table: its name there and its GDS numbers.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: LayerNumber,
    pub name: &'static str,
}

impl std::fmt::Display for Layer {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        formatter.write_str(self.name)
    }
}

/// The routing metals, in stacking order.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Metal {
    Metal1,
    Metal2,
    Metal3,
    Metal4,
    Metal5,
    TopMetal1,
    TopMetal2,
}

impl Metal {
    pub const ALL: [Metal; 7] = [
        Metal::Metal1,
        Metal::Metal2,
        Metal::Metal3,
        Metal::Metal4,
        Metal::Metal5,
        Metal::TopMetal1,
        Metal::TopMetal2,
    ];

    pub fn name(self) -> &'static str {
        [
            "Metal1",
            "Metal2",
            "Metal3",
            "Metal4",
            "Metal5",
            "TopMetal1",
            "TopMetal2",
        ][self.index()]
    }

    pub fn index(self) -> usize {
        self as usize
    }

    pub fn from_name(name: &str) -> Option<Metal> {
        Metal::ALL.into_iter().find(|metal| metal.name() == name)
    }
}

impl std::fmt::Display for Metal {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        formatter.write_str(self.name())
    }
}

const METAL_LAYERS: [&str; 7] = [
    "Metal1.drawing",
    "Metal2.drawing",
    "Metal3.drawing",
    "Metal4.drawing",
    "Metal5.drawing",
    "TopMetal1.drawing",
    "TopMetal2.drawing",
];
const PIN_LAYERS: [&str; 7] = [
    "Metal1.pin",
    "Metal2.pin",
    "Metal3.pin",
    "Metal4.pin",
    "Metal5.pin",
    "TopMetal1.pin",
    "TopMetal2.pin",
];
const TEXT_LAYERS: [&str; 7] = [
    "Metal1.text",
    "Metal2.text",
    "Metal3.text",
    "Metal4.text",
    "Metal5.text",
    "TopMetal1.text",
    "TopMetal2.text",
];
const VIA_LAYERS: [&str; 6] = [
    "Via1.drawing",
    "Via2.drawing",
    "Via3.drawing",
    "Via4.drawing",
    "TopVia1.drawing",
    "TopVia2.drawing",
];

/// Every layer that Elemure draws, looked up once in the kit's layer table.
///
/// Primitives draw on these fields only, so a layer that the code misspells does not compile
/// and a layer that the kit's table lacks fails when the cell is built.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Layers {
    pub activ: Layer,
    pub gate_poly: Layer,
    pub contact: Layer,
    pub p_implant: Layer,
    pub n_well: Layer,
    pub thick_oxide: Layer,
    pub substrate: Layer,
    pub mim: Layer,
    pub mim_via: Layer,
    metals: [Layer; 7],
    pins: [Layer; 7],
    texts: [Layer; 7],
    vias: [Layer; 6],
}

impl Layers {
    pub fn from_tech(tech: &Tech) -> Result<Layers, TechError> {
        let get = |name: &'static str| -> Result<Layer, TechError> {
            Ok(Layer {
                number: tech.layer(name)?,
                name,
            })
        };
        let table = |names: &[&'static str]| -> Result<Vec<Layer>, TechError> {
            names.iter().map(|name| get(name)).collect()
        };
        let array7 = |names: [&'static str; 7]| -> Result<[Layer; 7], TechError> {
            Ok(table(&names)?.try_into().expect("seven layers"))
        };
        Ok(Layers {
            activ: get("Activ.drawing")?,
            gate_poly: get("GatPoly.drawing")?,
            contact: get("Cont.drawing")?,
            p_implant: get("pSD.drawing")?,
            n_well: get("NWell.drawing")?,
            thick_oxide: get("ThickGateOx.drawing")?,
            substrate: get("Substrate.drawing")?,
            mim: get("MIM.drawing")?,
            mim_via: get("Vmim.drawing")?,
            metals: array7(METAL_LAYERS)?,
            pins: array7(PIN_LAYERS)?,
            texts: array7(TEXT_LAYERS)?,
            vias: table(&VIA_LAYERS)?.try_into().expect("six vias"),
        })
    }

    /// Drawing layer of a metal.
    pub fn metal(&self, metal: Metal) -> Layer {
        self.metals[metal.index()]
    }

    pub fn pin(&self, metal: Metal) -> Layer {
        self.pins[metal.index()]
    }

    pub fn text(&self, metal: Metal) -> Layer {
        self.texts[metal.index()]
    }

    /// The via from a metal to the one above it.
    pub fn via_above(&self, metal: Metal) -> Layer {
        self.vias[metal.index()]
    }

    /// The metal that a drawing layer is, if it is one.
    pub fn metal_of(&self, layer: Layer) -> Option<Metal> {
        Metal::ALL
            .into_iter()
            .find(|metal| self.metal(*metal) == layer)
    }
}

/// The layers and rule values of one kit.
#[derive(Debug, Clone)]
pub struct Tech {
    pub kit: String,
    layers: BTreeMap<String, LayerNumber>,
    rules: BTreeMap<String, Result<f64, String>>,
}

impl Tech {
    /// Load a kit from $PDK_ROOT.
    pub fn load(kit: &str) -> Result<Tech, TechError> {
        let root = env::var_os("PDK_ROOT").ok_or(TechError::NoPdkRoot)?;
        Tech::load_from(Path::new(&root), kit)
    }

    /// Load a kit from a given kit root.
    pub fn load_from(pdk_root: &Path, kit: &str) -> Result<Tech, TechError> {
        if !KNOWN_KITS.contains(&kit) {
            return Err(TechError::UnknownKit(kit.to_string()));
        }
        let base = pdk_root.join(kit);
        let mut tech = Tech::from_files(&base.join(LAYER_TABLE), &base.join(RULE_TABLE))?;
        tech.kit = kit.to_string();
        Ok(tech)
    }

    /// Read a KLayout layer-properties file and a rule table in JSON.
    pub fn from_files(layer_file: &Path, rule_file: &Path) -> Result<Tech, TechError> {
        let layer_text = read(layer_file)?;
        let rule_text = read(rule_file)?;
        let layers = parse_layer_table(&layer_text).map_err(|detail| TechError::Garbled {
            file: layer_file.to_path_buf(),
            detail,
        })?;
        let rules = parse_rule_table(&rule_text).map_err(|detail| TechError::Garbled {
            file: rule_file.to_path_buf(),
            detail,
        })?;
        Ok(Tech {
            kit: String::new(),
            layers,
            rules,
        })
    }

    /// GDS numbers of a layer named as in the kit, such as "Metal1.drawing".
    pub fn layer(&self, name: &str) -> Result<LayerNumber, TechError> {
        self.layers
            .get(name)
            .copied()
            .ok_or_else(|| TechError::MissingLayer(name.to_string()))
    }

    /// A rule value in micrometres, named as in the rule table ("Cnt_a").
    pub fn rule(&self, name: &str) -> Result<f64, TechError> {
        match self.rules.get(name) {
            None => Err(TechError::MissingRule(name.to_string())),
            Some(Ok(value)) => Ok(*value),
            Some(Err(text)) => Err(TechError::RuleNotNumber {
                name: name.to_string(),
                value: text.clone(),
            }),
        }
    }

    /// A rule value in nanometres, rounded up to the grid.
    pub fn rule_nm(&self, name: &str) -> Result<Nm, TechError> {
        Ok(snap_up((self.rule(name)? * 1000.0).round() as Nm))
    }

    /// Least width and least spacing of a routing metal, in nanometres.
    pub fn metal_rules(&self, metal: Metal) -> Result<(Nm, Nm), TechError> {
        let (width, space) = match metal {
            Metal::Metal1 => ("M1_a", "M1_b"),
            Metal::Metal2 | Metal::Metal3 | Metal::Metal4 | Metal::Metal5 => ("Mn_a", "Mn_b"),
            Metal::TopMetal1 => ("TM1_a", "TM1_b"),
            Metal::TopMetal2 => ("TM2_a", "TM2_b"),
        };
        Ok((self.rule_nm(width)?, self.rule_nm(space)?))
    }

    pub fn layer_names(&self) -> impl Iterator<Item = &String> {
        self.layers.keys()
    }
}

fn read(path: &Path) -> Result<String, TechError> {
    if !path.is_file() {
        return Err(TechError::MissingFile(path.to_path_buf()));
    }
    fs::read_to_string(path).map_err(|error| TechError::Garbled {
        file: path.to_path_buf(),
        detail: error.to_string(),
    })
}

/// Parse the <properties> blocks of a .lyp file into names and numbers.
fn parse_layer_table(text: &str) -> Result<BTreeMap<String, LayerNumber>, String> {
    let mut layers = BTreeMap::new();
    if !text.contains("<layer-properties>") {
        return Err("no <layer-properties> element".into());
    }

    // Pair each block's name with its source
    for (index, block) in text.split("<properties>").skip(1).enumerate() {
        let block = block.split("</properties>").next().unwrap_or("");
        let name = tag(block, "name");
        let source = tag(block, "source");
        let (name, source) = match (name, source) {
            (Some(name), Some(source)) => (name, source),
            (None, None) => continue,
            _ => {
                return Err(format!(
                    "layer entry {} has a name or a source but not both",
                    index + 1
                ))
            }
        };
        let number = parse_source(&source)
            .ok_or_else(|| format!("layer '{name}' has an unreadable source '{source}'"))?;
        layers.insert(name, number);
    }
    if layers.is_empty() {
        return Err("no layer entries".into());
    }
    Ok(layers)
}

fn tag(block: &str, name: &str) -> Option<String> {
    let open = format!("<{name}>");
    let close = format!("</{name}>");
    let start = block.find(&open)? + open.len();
    let end = block[start..].find(&close)? + start;
    Some(block[start..end].trim().to_string())
}

/// Read "8/2" or "8/2@1" into layer and datatype.
fn parse_source(source: &str) -> Option<LayerNumber> {
    let body = source.split('@').next()?;
    let (layer, datatype) = body.split_once('/')?;
    Some((layer.trim().parse().ok()?, datatype.trim().parse().ok()?))
}

/// Parse the drc_rules object; a value that is no number is kept as its text.
fn parse_rule_table(text: &str) -> Result<BTreeMap<String, Result<f64, String>>, String> {
    let value: serde_json::Value =
        serde_json::from_str(text).map_err(|error| format!("not JSON: {error}"))?;
    let table = value
        .get("drc_rules")
        .and_then(|rules| rules.as_object())
        .ok_or("no drc_rules object")?;
    if table.is_empty() {
        return Err("drc_rules is empty".into());
    }
    Ok(table
        .iter()
        .map(|(name, value)| {
            let number = value.as_f64().ok_or_else(|| value.to_string());
            (name.clone(), number)
        })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = env::temp_dir().join(format!("elemure-tech-{}-{name}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    const LAYERS: &str = "<layer-properties>\n <properties>\n  <name>Metal1.drawing</name>\n  <source>8/0@1</source>\n </properties>\n <properties>\n  <name>Metal1.pin</name>\n  <source>8/2</source>\n </properties>\n</layer-properties>\n";
    const RULES: &str = r#"{"drc_rules": {"M1_a": 0.16, "Cnt_a": 0.162, "LBE_h": "No value"}}"#;

    fn write_kit(name: &str, layers: &str, rules: &str) -> (PathBuf, PathBuf) {
        let folder = scratch(name);
        let layer_file = folder.join("layers.lyp");
        let rule_file = folder.join("rules.json");
        fs::write(&layer_file, layers).unwrap();
        fs::write(&rule_file, rules).unwrap();
        (layer_file, rule_file)
    }

    #[test]
    fn reads_layers_and_rules() {
        eprintln!("tech: small kit files");
        let (layer_file, rule_file) = write_kit("good", LAYERS, RULES);
        let tech = Tech::from_files(&layer_file, &rule_file).unwrap();
        assert_eq!(tech.layer("Metal1.drawing").unwrap(), (8, 0));
        assert_eq!(tech.layer("Metal1.pin").unwrap(), (8, 2));
        assert_eq!(tech.rule_nm("M1_a").unwrap(), 160);
        assert_eq!(tech.rule_nm("Cnt_a").unwrap(), 165);
    }

    #[test]
    fn names_what_is_wrong() {
        eprintln!("tech: errors name the fault");
        let (layer_file, rule_file) = write_kit("names", LAYERS, RULES);
        let tech = Tech::from_files(&layer_file, &rule_file).unwrap();
        let missing = tech.layer("Metal9.drawing").unwrap_err().to_string();
        assert!(missing.contains("Metal9.drawing"));
        let rule = tech.rule("M9_a").unwrap_err().to_string();
        assert!(rule.contains("M9_a"));
        let text = tech.rule("LBE_h").unwrap_err().to_string();
        assert!(text.contains("LBE_h") && text.contains("not a number"));
    }

    #[test]
    fn a_missing_layer_is_named() {
        eprintln!("tech: layer table without Activ");
        let (layer_file, rule_file) = write_kit("partial", LAYERS, RULES);
        let tech = Tech::from_files(&layer_file, &rule_file).unwrap();
        let error = Layers::from_tech(&tech).unwrap_err().to_string();
        assert!(error.contains("'Activ.drawing'"), "{error}");
    }

    #[test]
    fn unknown_kit_fails() {
        eprintln!("tech: kit nokit");
        let error = Tech::load_from(Path::new("/nonexistent"), "nokit").unwrap_err();
        assert!(matches!(error, TechError::UnknownKit(ref kit) if kit == "nokit"));
        assert!(error.to_string().contains("nokit"));
    }

    #[test]
    fn missing_files_fail() {
        eprintln!("tech: missing kit files");
        let folder = scratch("empty");
        let error = Tech::load_from(&folder, "ihp-sg13g2").unwrap_err();
        assert!(matches!(error, TechError::MissingFile(_)));
        assert!(error.to_string().contains("sg13g2.lyp"));
    }

    #[test]
    fn garbled_entries_fail() {
        eprintln!("tech: garbled kit files");
        let cases = [
            ("nolayers", "<layer-properties></layer-properties>", RULES, "no layer entries"),
            ("badsource", "<layer-properties><properties><name>Activ.drawing</name><source>one/0</source></properties></layer-properties>", RULES, "Activ.drawing"),
            ("halfentry", "<layer-properties><properties><name>Activ.drawing</name></properties></layer-properties>", RULES, "not both"),
            ("notxml", "Metal1 8 0", RULES, "layer-properties"),
            ("notjson", LAYERS, "{drc_rules: 1", "not JSON"),
            ("norules", LAYERS, r#"{"rules": {}}"#, "drc_rules"),
        ];
        for (name, layers, rules, expected) in cases {
            let (layer_file, rule_file) = write_kit(name, layers, rules);
            let error = Tech::from_files(&layer_file, &rule_file)
                .unwrap_err()
                .to_string();
            assert!(error.contains(expected), "{name}: {error}");
        }
    }

    #[test]
    fn reads_the_installed_kit() {
        eprintln!("tech: installed ihp-sg13g2");
        let tech = match env::var_os("PDK_ROOT") {
            Some(_) => Tech::load("ihp-sg13g2").expect("the kit under $PDK_ROOT loads"),
            None => panic!("PDK_ROOT is not set"),
        };
        assert_eq!(tech.layer("Activ.drawing").unwrap(), (1, 0));
        assert_eq!(tech.layer("ThickGateOx.drawing").unwrap(), (44, 0));
        assert_eq!(tech.layer("MIM.drawing").unwrap(), (36, 0));
        assert_eq!(tech.rule_nm("Cnt_a").unwrap(), 160);
        assert_eq!(tech.rule_nm("TM1_a").unwrap(), 1640);
        assert_eq!(tech.metal_rules(Metal::Metal1).unwrap(), (160, 180));
        assert_eq!(tech.metal_rules(Metal::Metal4).unwrap(), (200, 210));
        assert_eq!(tech.metal_rules(Metal::TopMetal2).unwrap(), (2000, 2000));
        assert_eq!(Metal::from_name("Via1"), None);

        // Look up every drawn layer, and name the one a kit lacks
        let layers = Layers::from_tech(&tech).unwrap();
        assert_eq!(layers.metal(Metal::TopMetal2).number, (134, 0));
        assert_eq!(layers.via_above(Metal::Metal5).name, "TopVia1.drawing");
        assert_eq!(
            layers.metal_of(layers.metal(Metal::Metal3)),
            Some(Metal::Metal3)
        );
        assert_eq!(layers.metal_of(layers.activ), None);
    }
}
