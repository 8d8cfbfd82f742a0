/// A GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
    pub name: &'static str,
}

const fn layer(number: i16, datatype: i16, name: &'static str) -> Layer {
    Layer { number, datatype, name }
}

// LAYERS, from "SG13G2 Layout Rules" Rev. 0.4, Section 2

pub const ACTIV: Layer = layer(1, 0, "Activ");
pub const GATPOLY: Layer = layer(5, 0, "GatPoly");
pub const CONT: Layer = layer(6, 0, "Cont");
/// Activ under nSD:block gets no N+ implant: nSD = NOT (pSD OR nSD:block) (Section 5.11).
pub const NSD_BLOCK: Layer = layer(7, 21, "nSD:block");
pub const METAL1: Layer = layer(8, 0, "Metal1");
pub const METAL2: Layer = layer(10, 0, "Metal2");
pub const PSD: Layer = layer(14, 0, "pSD");
pub const VIA1: Layer = layer(19, 0, "Via1");
pub const VIA2: Layer = layer(29, 0, "Via2");
pub const METAL3: Layer = layer(30, 0, "Metal3");
pub const NWELL: Layer = layer(31, 0, "NWell");
pub const MIM: Layer = layer(36, 0, "MIM");
pub const THICKGATEOX: Layer = layer(44, 0, "ThickGateOx");
pub const VIA3: Layer = layer(49, 0, "Via3");
pub const METAL4: Layer = layer(50, 0, "Metal4");
pub const VIA4: Layer = layer(66, 0, "Via4");
pub const METAL5: Layer = layer(67, 0, "Metal5");
pub const TOPVIA1: Layer = layer(125, 0, "TopVia1");
pub const TOPMETAL1: Layer = layer(126, 0, "TopMetal1");
pub const TOPMETAL2: Layer = layer(134, 0, "TopMetal2");
pub const VMIM: Layer = layer(129, 0, "Vmim");
/// The cell's outline (prBoundary), used by LEF and by placement.
pub const PRBOUNDARY: Layer = layer(189, 4, "prBoundary");

/// Metal layers from Metal1 up, with the label datatype 25 on which port text is placed.
pub const METALS: [Layer; 6] = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1];
pub const LABEL_DATATYPE: i16 = 25;

// RULES in nm, by section of "SG13G2 Layout Rules" Rev. 0.4

/// Drawing grid (Section 3.1).
pub const GRID: i64 = 5;

// 5.1 NWell (ThickGateOx variants, since every device here is a 3.3 V device under ThickGateOx).
pub const NW_A: i64 = 620; // NW.a min width
pub const NW_C1: i64 = 620; // NW.c1 enclosure of P+Activ inside ThickGateOx
pub const NW_D1: i64 = 620; // NW.d1 space to N+Activ inside ThickGateOx
pub const NW_E1: i64 = 620; // NW.e1 enclosure of an NWell tie inside ThickGateOx
pub const NW_F1: i64 = 620; // NW.f1 space to a substrate tie inside ThickGateOx

// 5.5 Activ
pub const ACT_A: i64 = 150; // Act.a min width
pub const ACT_B: i64 = 210; // Act.b min space
pub const ACT_C: i64 = 230; // Act.c min drain/source extension

// 5.7 ThickGateOxide
pub const TGO_A: i64 = 270; // TGO.a extension over Activ
pub const TGO_C: i64 = 340; // TGO.c extension over GatPoly over Activ
pub const TGO_F: i64 = 860; // TGO.f min width

// 5.8 GatPoly
pub const GAT_A3: i64 = 450; // Gat.a3 min length of a 3.3 V NFET
pub const GAT_A4: i64 = 400; // Gat.a4 min length of a 3.3 V PFET
pub const GAT_B: i64 = 180; // Gat.b min space
pub const GAT_B1: i64 = 250; // Gat.b1 space between unrelated 3.3 V gates
pub const GAT_C: i64 = 180; // Gat.c extension over Activ (end cap)
pub const GAT_D: i64 = 70; // Gat.d space to Activ

// 5.10 pSD
pub const PSD_A: i64 = 310; // pSD.a min width
pub const PSD_C: i64 = 180; // pSD.c enclosure of P+Activ in NWell
pub const PSD_C1: i64 = 30; // pSD.c1 enclosure of P+Activ in PWell
pub const PSD_D: i64 = 180; // pSD.d space to unrelated N+Activ in PWell
pub const PSD_D1: i64 = 30; // pSD.d1 space to N+Activ in NWell
pub const PSD_I1: i64 = 400; // pSD.i1 enclosure of a PFET gate inside ThickGateOx
pub const PSD_J1: i64 = 400; // pSD.j1 space to an NFET gate inside ThickGateOx

// 5.14 Cont
pub const CNT_A: i64 = 160; // Cnt.a width
pub const CNT_B: i64 = 180; // Cnt.b space
pub const CNT_C: i64 = 70; // Cnt.c Activ enclosure
pub const CNT_D: i64 = 70; // Cnt.d GatPoly enclosure
pub const CNT_E: i64 = 140; // Cnt.e Cont on GatPoly space to Activ
pub const CNT_F: i64 = 110; // Cnt.f Cont on Activ space to GatPoly
pub const CNT_G2: i64 = 90; // Cnt.g2 pSD overlap of Cont on pSD-Activ

// 5.16 Metal1
pub const M1_A: i64 = 160; // M1.a min width
pub const M1_B: i64 = 180; // M1.b min space
pub const M1_C1: i64 = 50; // M1.c1 endcap enclosure of Cont
pub const M1_D_NM2: i64 = 90_000; // M1.d min area, 0.09 um2 in nm2
pub const M1_E: i64 = 220; // M1.e space when a line is wider than 0.3 um over a run of 1 um
pub const M1_E_WIDTH: i64 = 300;
pub const M1_E_RUN: i64 = 1000;
pub const M1_F: i64 = 600; // M1.f space when a line is wider than 10 um over a run of 10 um
pub const M1_F_WIDTH: i64 = 10_000;
pub const M1_F_RUN: i64 = 10_000;

// 5.17 Metal(n=2-5)
pub const MN_A: i64 = 200; // Mn.a min width
pub const MN_B: i64 = 210; // Mn.b min space
pub const MN_C1: i64 = 50; // Mn.c1 endcap enclosure of Via(n-1)
pub const MN_D_NM2: i64 = 144_000; // Mn.d min area, 0.144 um2 in nm2
pub const MN_E: i64 = 240; // Mn.e space when a line is wider than 0.39 um over a run of 1 um
pub const MN_E_WIDTH: i64 = 390;
pub const MN_E_RUN: i64 = 1000;
pub const MN_F: i64 = 600; // Mn.f space when a line is wider than 10 um over a run of 10 um
pub const MN_F_WIDTH: i64 = 10_000;
pub const MN_F_RUN: i64 = 10_000;

// 5.19 Via1, 5.20 Via(n=2-4)
pub const VIA_A: i64 = 190; // V1.a, Vn.a width
pub const VIA_B: i64 = 220; // V1.b, Vn.b space
pub const VIA_C1: i64 = 50; // V1.c1 Metal1 endcap enclosure (Vn.c1 the same for the metal above)

// 5.21 TopVia1, 5.22 TopMetal1
pub const TV1_A: i64 = 420; // TV1.a width
pub const TV1_B: i64 = 420; // TV1.b space
pub const TV1_C: i64 = 100; // TV1.c Metal5 enclosure
pub const TV1_D: i64 = 420; // TV1.d TopMetal1 enclosure
pub const TM1_A: i64 = 1640; // TM1.a min width
pub const TM1_B: i64 = 1640; // TM1.b min space

// 5.25 TopMetal2
pub const TM2_BR: i64 = 5000; // TM2.bR space when a line is wider than 5 um over a run of 50 um
pub const TM2_BR_WIDTH: i64 = 5000;
pub const TM2_BR_RUN: i64 = 50_000;

// 6.11 MIM
pub const MIM_A: i64 = 1140; // MIM.a min width
pub const MIM_C: i64 = 600; // MIM.c Metal5 enclosure of MIM
pub const MIM_D: i64 = 360; // MIM.d MIM enclosure of TopVia1 (Vmim)
pub const MIM_E: i64 = 600; // MIM.e TopMetal1 space to MIM
pub const MIM_G_NM2: i64 = 5_625_000_000; // MIM.g max MIM area per device, 5625 um2

// 7.2 Latch-up
pub const LU_B: i64 = 20_000; // LU.b max space from any N+Activ in PWell to a pSD-PWell tie

// 2 Layer table, resistor layers
pub const SALBLOCK: Layer = layer(28, 0, "SalBlock");
pub const EXTBLOCK: Layer = layer(111, 0, "EXTBlock");
pub const POLYRES: Layer = layer(128, 0, "PolyRes"); // marks a poly resistor body

// 5.12 EXTBlock
pub const EXTB_C: i64 = 310; // EXTB.c min space to pSD

// 5.13 SalBlock
pub const SAL_C: i64 = 200; // Sal.c min extension over GatPoly
pub const SAL_D: i64 = 200; // Sal.d min space to unrelated GatPoly

// 6.3 Rppd
pub const RPPD_A: i64 = 500; // Rppd.a min GatPoly width
pub const RPPD_B: i64 = 180; // Rppd.b min pSD enclosure of GatPoly
pub const RPPD_C: i64 = 200; // Rppd.c min and max SalBlock space to Cont
pub const RPPD_D: i64 = 180; // Rppd.d min EXTBlock enclosure of GatPoly
pub const RPPD_E: i64 = 500; // Rppd.e min SalBlock length

/// Snap a length up to the drawing grid.
pub fn snap_up(nm: i64) -> i64 {
    (nm + GRID - 1).div_euclid(GRID) * GRID
}

/// Half of a length, rounded down to the grid, so that a centred shape stays on the grid.
pub fn half(nm: i64) -> i64 {
    (nm / 2).div_euclid(GRID) * GRID
}

/// Snap a length in um to the grid, in nm.
pub fn nm(um: f64) -> i64 {
    ((um * 1000.0) / GRID as f64).round() as i64 * GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_snapping() {
        assert_eq!(snap_up(451), 455);
        assert_eq!(snap_up(450), 450);
        assert_eq!(nm(0.5), 500);
        assert_eq!(half(8825), 4410);
        assert_eq!(nm(12.3456), 12345);
    }
}
