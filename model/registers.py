"""Register map of the logic, shared by the model's Logic and the RTL's cocotb harness."""

import tomllib
from pathlib import Path

with open(Path(__file__).with_name("constants.toml"), "rb") as handle:
    CONSTANTS = tomllib.load(handle)

ADDRESSES = {"CTRL": 0, "FREQ_INT": 1, "FREQ_FRAC": 2, "BAND": 3, "DTC_GAIN": 4, "LMS": 5, "TRIM": 6, "STATUS": 7}
NAMES = {address: name for name, address in ADDRESSES.items()}

# (lowest bit, width) of each field
FIELDS = {
    "CTRL": {"enable": (0, 1), "auto_band": (1, 1), "lms_enable": (2, 1), "trim_enable": (3, 1),
             "relock": (4, 1), "apply": (5, 1)},
    "FREQ_INT": {"nint": (0, 6), "icp": (8, 3)},
    "FREQ_FRAC": {"frac": (0, 16)},
    "BAND": {"band": (0, 3), "force": (8, 1)},
    "DTC_GAIN": {"gain": (0, 11)},
    "LMS": {"step_log2": (0, 4), "lock_count": (8, 8)},
    "TRIM": {"bleed": (0, 5)},
    "STATUS": {"lock": (0, 1), "loss": (1, 1), "cal_fail": (2, 1), "search_done": (3, 1), "band": (4, 2),
               "word_clamped": (6, 1), "band_clamped": (7, 1), "state": (8, 4)},
}

# CTRL's relock and apply are pulses and read as 0. STATUS is read-only except for its sticky
# flags, which a 1 written to them clears.
PULSES = ("relock", "apply")
STICKY = ("loss", "cal_fail", "word_clamped", "band_clamped")

STATES = ("idle", "bias", "hold", "settle", "count", "close", "fast", "helper", "track")

RESET = {
    "CTRL": {"enable": 0, "auto_band": 1, "lms_enable": 1, "trim_enable": 1},
    "FREQ_INT": {"nint": CONSTANTS["word"]["nint_low"], "icp": CONSTANTS["registers"]["icp_reset"]},
    "FREQ_FRAC": {"frac": 0},
    "BAND": {"band": 0, "force": 0},
    "DTC_GAIN": {"gain": CONSTANTS["lms"]["gain_reset"]},
    "LMS": {"step_log2": CONSTANTS["lms"]["step_log2"], "lock_count": CONSTANTS["lock"]["inside_cycles"]},
    "TRIM": {"bleed": 0},
}


class RegisterError(ValueError):
    pass


def address(name):
    if name not in ADDRESSES:
        raise RegisterError(f"no register named {name!r}")
    return ADDRESSES[name]


def pack(name, **values):
    """The 16-bit word of register `name` with the given fields, the others 0."""
    fields = FIELDS[NAMES[address(name)]]
    word = 0
    for field, value in values.items():
        if field not in fields:
            raise RegisterError(f"{name} has no field {field!r}")
        low, width = fields[field]
        value = int(value)
        if not 0 <= value < 1 << width:
            raise RegisterError(f"{name}.{field} = {value} does not fit {width} bits")
        word |= value << low
    return word


def unpack(name, word):
    """The fields of a 16-bit word of register `name`, as a dict."""
    word = int(word)
    if not 0 <= word < 1 << 16:
        raise RegisterError(f"{name} word {word} does not fit 16 bits")
    return {field: (word >> low) & ((1 << width) - 1) for field, (low, width) in FIELDS[NAMES[address(name)]].items()}


def reset_value(name):
    return pack(name, **RESET.get(name, {}))


# Bleed codes: s4 = 1 sinks, s3..s0 is the magnitude

def bleed_code(bleed):
    bleed = int(bleed)
    if abs(bleed) > CONSTANTS["trim"]["bleed_max"]:
        raise RegisterError(f"bleed {bleed} is past the DAC's {CONSTANTS['trim']['bleed_max']} steps")
    return (16 | -bleed) if bleed < 0 else bleed


def bleed_value(code):
    code = int(code)
    if not 0 <= code < 32:
        raise RegisterError(f"bleed code {code} does not fit 5 bits")
    return -(code & 15) if code & 16 else code


# Words by register, with the reset values as defaults

def ctrl(enable=0, auto_band=1, lms_enable=1, trim_enable=1, relock=0, apply=0):
    return pack("CTRL", enable=enable, auto_band=auto_band, lms_enable=lms_enable, trim_enable=trim_enable,
                relock=relock, apply=apply)


def freq_int(nint=RESET["FREQ_INT"]["nint"], icp=RESET["FREQ_INT"]["icp"]):
    return pack("FREQ_INT", nint=nint, icp=icp)


def freq_frac(frac=0):
    return pack("FREQ_FRAC", frac=frac)


def band(band=0, force=0):
    return pack("BAND", band=band, force=force)


def dtc_gain(gain=RESET["DTC_GAIN"]["gain"]):
    return pack("DTC_GAIN", gain=gain)


def lms(step_log2=RESET["LMS"]["step_log2"], lock_count=RESET["LMS"]["lock_count"]):
    return pack("LMS", step_log2=step_log2, lock_count=lock_count)


def trim(bleed=0):
    return pack("TRIM", bleed=bleed_code(bleed))


def status(loss=0, cal_fail=0, word_clamped=0, band_clamped=0):
    """A STATUS write that clears the sticky flags given as 1."""
    return pack("STATUS", loss=loss, cal_fail=cal_fail, word_clamped=word_clamped, band_clamped=band_clamped)
