# Trim divider model
from dataclasses import dataclass

import numpy as np

CODES = 32
DEFAULT_CODE = 16


@dataclass(frozen=True)
class Divider:
    # Defaults are the values of cells/nectar_divider.spice at tt, 27 C (schematic). Rtop is
    # from benches/blocks/divider.sp; R0 and u follow from the tap ratios at codes 0 and 31
    # (0.403835 and 0.368417 at an operating point with the hysteresis shorted).

    # R0: bottom ladder with every segment shorted (code 31), switch R_on included
    bottom_base_ohm: float = 1.60869e6
    # u: weight of the lowest ladder segment; segment b weighs u * 2**b
    bottom_step_ohm: float = 8.3681e3
    # Rtop: fixed top resistor, hysteresis segments shorted
    top_ohm: float = 2.75780e6

    def __post_init__(self):
        for name in ("bottom_base_ohm", "bottom_step_ohm", "top_ohm"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"divider {name} must be a positive number, got {value!r}")

    def bottom_ohm(self, code):
        # Rb(code) = R0 + (31 - code) * u
        code = np.asarray(code)
        if np.any((code < 0) | (code > CODES - 1)):
            raise ValueError(f"trim code out of 0..{CODES - 1}: {code}")
        return self.bottom_base_ohm + (CODES - 1 - code) * self.bottom_step_ohm

    def ratio(self, code):
        # Rb / Rt with Rt = Rtop + Rb
        bottom = self.bottom_ohm(code)
        return bottom / (self.top_ohm + bottom)

    def vfall_mv(self, code, vfall_default_mv, default_code=DEFAULT_CODE):
        # V(code) = V(default) * ratio(default) / ratio(code)
        return vfall_default_mv * self.ratio(default_code) / self.ratio(code)

    def vfall_all_mv(self, vfall_default_mv, default_code=DEFAULT_CODE):
        # Predict the threshold of every code 0..31
        return self.vfall_mv(np.arange(CODES), vfall_default_mv, default_code)
