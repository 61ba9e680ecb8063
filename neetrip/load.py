"""The output load of the thesis testbench: bond wire, microstrip trace as an RLC ladder, switch input."""

from dataclasses import dataclass
import math

SPEED_OF_LIGHT = 299792458.0
MU_0 = 4e-7 * math.pi


@dataclass(frozen=True)
class Ladder:
    bond_h: float
    section_r: float
    section_l: float
    section_c: float
    sections: int
    switch_c: float

    @property
    def trace_c(self):
        return self.section_c * self.sections

    @property
    def trace_l(self):
        return self.section_l * self.sections

    @property
    def trace_r(self):
        return self.section_r * self.sections


def microstrip(width, height, permittivity):
    """Effective permittivity and characteristic impedance (Hammerstad) of a wide microstrip."""
    ratio = width / height
    effective = (permittivity + 1) / 2 + (permittivity - 1) / 2 / math.sqrt(1 + 12 / ratio)
    if ratio >= 1:
        impedance = 120 * math.pi / (math.sqrt(effective) * (ratio + 1.393 + 0.667 * math.log(ratio + 1.444)))
    else:
        impedance = 60 / math.sqrt(effective) * math.log(8 / ratio + ratio / 4)
    return effective, impedance


def ladder(load):
    """Lumped sections of the trace, with the strip's skin-depth resistance at the given frequency."""
    trace = load.trace
    length = trace.length_mm * 1e-3
    width = trace.width_um * 1e-6
    height = trace.dielectric_um * 1e-6
    sections = trace.sections
    if sections < 4:
        raise ValueError(f"load: the trace needs at least four sections, not {sections}")
    effective, impedance = microstrip(width, height, trace.permittivity)
    capacitance = math.sqrt(effective) / (SPEED_OF_LIGHT * impedance) * length
    inductance = impedance * math.sqrt(effective) / SPEED_OF_LIGHT * length
    frequency = trace.skin_depth_ghz * 1e9
    depth = 1 / math.sqrt(math.pi * frequency * MU_0 * trace.conductivity_s_per_m)
    resistance = length / (trace.conductivity_s_per_m * depth * width)
    return Ladder(load.bond_wire_nh * 1e-9, resistance / sections, inductance / sections,
                  capacitance / sections, sections, load.switch_input_pf * 1e-12)


def spice_lines(model, pin="out", far="load"):
    """Bond wire from the pin, then R-L series and C to ground per section, then the switch input at the far node."""
    lines = [f"Lbond {pin} trace0 {model.bond_h:.6g}"]
    for index in range(model.sections):
        start, middle, end = f"trace{index}", f"trace{index}r", f"trace{index + 1}"
        if index == model.sections - 1:
            end = far
        lines += [
            f"Rtrace{index + 1} {start} {middle} {model.section_r:.6g}",
            f"Ltrace{index + 1} {middle} {end} {model.section_l:.6g}",
            f"Ctrace{index + 1} {end} 0 {model.section_c:.6g}",
        ]
    lines.append(f"Cswitch {far} 0 {model.switch_c:.6g}")
    return lines
