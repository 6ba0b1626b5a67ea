"""The sizing study's chosen design, as written to ptat_design.toml."""

from pathlib import Path

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

DESIGN = Path(__file__).with_name("ptat_design.toml")

KEYS = ("n1", "n2", "m", "ic1_ua", "vce_v", "mirror_w_um", "mirror_l_um", "mirror_ng", "rppd_w_um", "rppd_l_um",
        "r2_units", "r3_units", "r4_units", "rsil_w_um", "rsil_l_um")
WHOLE = ("n1", "n2", "m", "mirror_ng", "r2_units", "r3_units", "r4_units")


class DesignError(Exception):
    pass


def read_design(path=DESIGN):
    """({key: value} of [design], {key: value} of [predicted.tt]), every key present and a positive number."""
    try:
        values = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror or error}") from error
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error
    design = values.get("design")
    predicted = values.get("predicted", {}).get("tt")
    if not isinstance(design, dict) or not isinstance(predicted, dict):
        raise DesignError(f"{path}: no [design] or [predicted.tt] table")
    missing = [key for key in KEYS if key not in design]
    extra = [key for key in design if key not in KEYS]
    if missing or extra:
        raise DesignError(f"{path}: {'missing ' + ', '.join(missing) if missing else ''}"
                          f"{'; ' if missing and extra else ''}{'unknown ' + ', '.join(extra) if extra else ''}")
    for key in KEYS:
        value = design[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 and key != "r2_units":
            raise DesignError(f"{path}: {key} = {value!r} is not a positive number")
        if key in WHOLE and value != int(value):
            raise DesignError(f"{path}: {key} = {value!r} is not a whole count")
    for key in ("slope_mv_per_k", "vptat_27_v"):
        if not isinstance(predicted.get(key), (int, float)) or isinstance(predicted.get(key), bool):
            raise DesignError(f"{path}: [predicted.tt] has no number {key}")
    return design, predicted
