import math
import re

import pya

# sizes that the netlist may still move are set once, at the top of the magic script
sized = {}
with open("layout/lepstep_core.tcl") as script:
    for line in script:
        match = re.match(r"set (x\w+)_([wl]) ([0-9.]+)", line)
        if match:
            sized[match.group(1), match.group(2)] = match.group(3) + "u"


# a straight rhigh of the driver folds into an even number of equal segments of at most
# 16.1 um, as the magic script's folds proc counts them, each on the 5 nm grid. the
# divider segments sit at 0.8 um; xrdriveo spreads its segments over the 2.4 um from its
# replica to its sink, so it folds in two or four
def folded(name, span=None):
    length = float(sized[name, "l"][:-1])
    count = 2 * math.ceil(length / 32.2)
    segment = round(length / count / 0.005) * 0.005
    spacing = 0.8 if span is None else span / (count - 1)
    return ("rhigh", {"w": "0.5u", "l": f"{segment:.3f}u", "NumberOfSegments": count,
                      "SegmentConnection": "Serial", "SegmentSpacing": f"{spacing:.3f}u"})


cells = {
    "npn13G2_nx10": ("npn13G2", {"Nx": 10}),
    "npn13G2_nx2": ("npn13G2", {"Nx": 2}),

    "cmim_40": ("cmim", {"w": "40u", "l": "40u"}),
    "cmim_36p5": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "cmim_26": ("cmim", {"w": "26u", "l": "26u"}),
    "cmim_18": ("cmim", {"w": "18u", "l": "18u"}),
    "cmim_12": ("cmim", {"w": "12u", "l": "12u"}),
    "cmim_ct": ("cmim", {"w": sized["xct", "w"], "l": sized["xct", "l"]}),
    "cmim_tune": ("cmim", {"w": sized["xctune", "w"], "l": sized["xctune", "l"]}),
    "cmim_out": ("cmim", {"w": sized["xcout", "w"], "l": sized["xcout", "l"]}),

    "rppd_3p5x3": ("rppd", {"w": "3.5u", "l": "3u"}),
    "rppd_0p5x9": ("rppd", {"w": "0.5u", "l": "9u"}),
    "rppd_20x2": ("rppd", {"w": "20u", "l": "2u"}),
    "rppd_0p5x38": ("rppd", {"w": "0.5u", "l": "38u"}),
    "rppd_load": ("rppd", {"w": sized["xrload", "w"], "l": sized["xrload", "l"]}),
    "rppd_out": ("rppd", {"w": sized["xrout", "w"], "l": sized["xrout", "l"]}),
    "rppd_couple": ("rppd", {"w": sized["xrcouple", "w"], "l": sized["xrcouple", "l"]}),
    "rppd_tune": ("rppd", {"w": sized["xrtune", "w"], "l": sized["xrtune", "l"]}),
    "rppd_deg1": ("rppd", {"w": "0.5u", "l": sized["xrdeg1", "l"]}),
    "rppd_deg2": ("rppd", {"w": "0.5u", "l": sized["xrdeg2", "l"]}),
    "rhigh_0p5x36": ("rhigh", {"w": "0.5u", "l": "36u"}),
    "rhigh_sense1": folded("xrsense1"),
    "rhigh_sense2": folded("xrsense2"),
    "rhigh_ref1": folded("xrref1"),
    "rhigh_ref2": folded("xrref2"),
    "rhigh_driveo": folded("xrdriveo", 2.4),
    "rsil_1x28": ("rsil", {"w": "1u", "l": "28u"}),
    "rsil_reref1": ("rsil", {"w": sized["xreref1", "w"], "l": sized["xreref1", "l"]}),
    "rsil_reref2": ("rsil", {"w": sized["xreref2", "w"], "l": sized["xreref2", "l"]}),

    # bent resistors as straight 27 um segments in series, which lvs merges; at 0.8 um
    # pitch the segments' EXTBlock merges, a wider pitch leaves an EXT.b notch
    "rsil_0p5x27_s40": ("rsil", {"w": "0.5u", "l": "27u", "NumberOfSegments": 40,
                                 "SegmentConnection": "Serial", "SegmentSpacing": "0.8u"}),
    "rsil_0p5x27_s4": ("rsil", {"w": "0.5u", "l": "27u", "NumberOfSegments": 4,
                                "SegmentConnection": "Serial", "SegmentSpacing": "0.8u"}),
    "rppd_drivec_s4": ("rppd", {"w": "0.5u", "l": sized["xrdrivec", "l"], "NumberOfSegments": 4,
                                "SegmentConnection": "Serial", "SegmentSpacing": "0.8u"}),
    "rppd_drivet_s4": ("rppd", {"w": "0.5u", "l": sized["xrdrivet", "l"], "NumberOfSegments": 4,
                                "SegmentConnection": "Serial", "SegmentSpacing": "0.8u"}),

    "nmos_16x4": ("nmos", {"w": "64u", "l": "0.13u", "ng": 16}),
    "nmos_20x4": ("nmos", {"w": "80u", "l": "0.13u", "ng": 20}),
    # the tuning switch in 4 um fingers
    "nmos_tune": ("nmos", {"w": sized["xtune", "w"], "l": "0.13u",
                           "ng": round(float(sized["xtune", "w"][:-1]) / 4)}),
    "nmos_0p5": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
    "pmos_1": ("pmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "nmos_1": ("nmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "pmos_10": ("pmos", {"w": "10u", "l": "0.13u", "ng": 1}),
    "pmos_l1_4": ("pmos", {"w": "4u", "l": "1u", "ng": 1}),
    "pmos_l0p5_5x4": ("pmos", {"w": "20u", "l": "0.5u", "ng": 4}),
    "nmos_l1_1": ("nmos", {"w": "1u", "l": "1u", "ng": 1}),
    "nmos_l1_1p3": ("nmos", {"w": "1.3u", "l": "1u", "ng": 1}),
    "nmos_l10_0p15": ("nmos", {"w": "0.15u", "l": "10u", "ng": 1}),

    # multiplier halves: the diode in two of 5 fingers, each leg in 26 and 25, which lvs merges
    "pmos_l1_5x4": ("pmos", {"w": "20u", "l": "1u", "ng": 5}),
    "pmos_l1_26x4": ("pmos", {"w": "104u", "l": "1u", "ng": 26}),
    "pmos_l1_25x4": ("pmos", {"w": "100u", "l": "1u", "ng": 25}),
}

layout = pya.Layout()
layout.dbu = 0.001
for name, (pcell, parameters) in cells.items():
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    static = layout.convert_cell_to_static(variant.cell_index())
    layout.delete_cell(variant.cell_index())
    layout.cell(static).name = name
layout.cleanup()

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write("build/layout/lepstep_pcells.gds", options)
