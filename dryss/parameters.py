"""Fitted parameters of one corner, as the blocks bench measures them and the model and the logic bench read them."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

REFERENCE_HZ = 50e6
WINDOW = (0.28, 0.72)  # tuning window as fractions of VDD
PRESETS = {"mid": 0.5, "a": 0.15, "b": 0.85}  # presets as fractions across the window
N_VALUES = range(12, 25)
SEARCH_CYCLES = 64  # band search count
TRIM_CYCLES = 256  # trim count
TRIM_MIN = 12
TRIM_MAX = 31
TRIM_REFERENCE_CODE = 16  # sscp_gm_s is measured at this code


class ParameterError(ValueError):
    pass


@dataclass
class Band:
    code: int
    f_a_hz: float  # at preset a
    f_mid_hz: float  # at the mid preset
    f_b_hz: float  # at preset b


@dataclass
class Parameters:
    corner: str
    vdd: float
    bands: list  # 16 Band, code 0 fastest
    sscp_gm_s: float  # output current over VS - VDC at TRIM 16
    sscp_code_gain: list  # 32 output ratios against code 16, measured
    dvdphi_v_per_rad: dict  # hold node's slope at the sampling instant, N = 12 and 24, keys "12" and "24"
    detector: dict  # measured end to end at N = 12 and 24: kpd_a_per_rad, weights, m, trim
    filter_r_ohm: float
    filter_c1_f: float
    filter_c2_f: float
    sample_delay_s: float  # sampling edge to the start of the pump's conduction
    helper_current_a: float
    window_periods: dict  # pfd window W in ring periods at N = 12 and 24
    lock_offset_s: float  # e0, DIV against the replica of the reference in lock
    reference_hz: float = REFERENCE_HZ
    source: str = ""  # the run that measured them
    notes: dict = field(default_factory=dict)

    def preset(self, name):
        low, high = WINDOW[0] * self.vdd, WINDOW[1] * self.vdd
        return low + PRESETS[name] * (high - low)

    def band(self, code):
        return self.bands[code]

    def dvdphi(self, n_value):
        """Held dV/dphi at N, straight between the two measured N."""
        low, high = self.dvdphi_v_per_rad["12"], self.dvdphi_v_per_rad["24"]
        return low + (high - low) * (n_value - 12) / 12

    def detector_unit(self, n_value):
        """Measured detector gain per unit of M and of the trim's output ratio at N, straight between the two N."""
        units = {key: entry["kpd_a_per_rad"] / (entry["m"] * self.sscp_code_gain[entry["trim"]])
                 for key, entry in self.detector.items()}
        return units["12"] + (units["24"] - units["12"]) * (n_value - 12) / 12

    def weights(self, n_value):
        """Share of a pulse's charge that the error at its own sample and at the ones before carry, at N, each
        straight between the two N."""
        low, high = self.detector["12"]["weights"], self.detector["24"]["weights"]
        return tuple(a + (b - a) * (n_value - 12) / 12 for a, b in zip(low, high))

    def window(self, n_value):
        low, high = self.window_periods["12"], self.window_periods["24"]
        return low + (high - low) * (n_value - 12) / 12

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"cannot read parameters from {path}: {error}") from error
        unknown = set(data) - set(cls.__dataclass_fields__)
        if unknown:
            raise ParameterError(f"{path}: unknown parameters {', '.join(sorted(unknown))}")
        try:
            data["bands"] = [Band(**band) for band in data["bands"]]
            parameters = cls(**data)
        except (KeyError, TypeError) as error:
            raise ParameterError(f"{path}: {error}") from error
        if len(parameters.bands) != 16 or len(parameters.sscp_code_gain) != 32:
            raise ParameterError(f"{path}: needs 16 bands and 32 code gains")
        fields = {"kpd_a_per_rad", "weights", "m", "trim"}
        if set(parameters.detector) != {"12", "24"} or any(not fields <= set(entry) for entry in parameters.detector.values()):
            raise ParameterError(f"{path}: the detector needs {', '.join(sorted(fields))} at N = 12 and 24")
        return parameters
