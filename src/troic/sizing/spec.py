# Specification file of a circuit
#
# Reads the design inputs that `troic size` takes, checks that every key is
# there with a positive number, and refuses unknown keys.
import math
import tomllib
from pathlib import Path

# Keys of each section of an amp specification, all positive numbers
AMP_KEYS = {
    "supply": ("vdd", "stretch"),
    "load": ("resistance", "capacitance"),
    "bias": ("current", "core_ic", "core_ratio", "core_length", "cascode_ic", "cascode_length", "unit_ic",
             "unit_length", "startup_leak", "startup_length"),
    "input": ("tail", "nmos_length", "nmos_area", "pmos_length", "pmos_area", "switch_ratio", "tail_mirror_ic",
              "tail_mirror_length"),
    "summing": ("top_current", "top_cascode_ic", "top_cascode_length", "mirror_ic", "mirror_area",
                "bottom_cascode_ic", "bottom_cascode_length"),
    "output": ("quiescent", "peak_ratio", "pmos_ic", "pmos_length", "nmos_ic", "nmos_length",
               "nmos_replica_series", "control_ic", "control_length", "stack_current"),
    "compensation": ("capacitance", "zero_ratio", "units"),
    "references": ("cascode_n_ratio", "cascode_p_ratio", "switch_ratio"),
    "resistors": ("width", "segment"),
    "targets": ("dc_gain", "gbw", "phase_margin"),
}
INTEGER_KEYS = {("bias", "core_ratio"), ("output", "nmos_replica_series"), ("compensation", "units")}


class SpecError(ValueError):
    """A specification file that cannot be used."""


def read_devices(path, table):
    """The kit devices of a specification, each one the fit knows."""
    from troic import fit

    if not isinstance(table, dict) or set(table) != {"nmos", "pmos"}:
        raise SpecError("%s needs a [devices] section with exactly nmos and pmos" % path)
    for role, device in table.items():
        if device not in fit.DEVICES or (fit.DEVICES[device] > 0) != (role == "nmos"):
            raise SpecError("%s: [devices] %s = %r is no %s device the fit knows (%s)"
                            % (path, role, device, role.upper(), ", ".join(fit.DEVICES)))
    return dict(table)


def read_spec(path, keys=AMP_KEYS):
    """Read a specification file into {section: {key: value}}, refusing anything incomplete or unknown."""
    path = Path(path)
    if not path.is_file():
        raise SpecError("the specification file %s does not exist" % path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError("the specification file %s cannot be read: %s" % (path, error))
    if not isinstance(data.get("name"), str) or not data["name"].isidentifier():
        raise SpecError("%s needs a name that is a plain identifier, such as name = \"bb_buffer\"" % path)
    unknown = sorted(set(data) - set(keys) - {"name", "devices"})
    if unknown:
        raise SpecError("%s holds unknown sections %s" % (path, ", ".join(unknown)))
    spec = {"name": data["name"], "devices": read_devices(path, data.get("devices"))}
    for section, names in keys.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SpecError("%s lacks the section [%s]" % (path, section))
        missing = [name for name in names if name not in table]
        if missing:
            raise SpecError("%s lacks %s in [%s]" % (path, ", ".join(missing), section))
        extra = sorted(set(table) - set(names))
        if extra:
            raise SpecError("%s holds unknown keys %s in [%s]" % (path, ", ".join(extra), section))
        values = {}
        for name in names:
            value = table[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise SpecError("%s: [%s] %s = %r is not a positive number" % (path, section, name, value))
            if (section, name) in INTEGER_KEYS and value != int(value):
                raise SpecError("%s: [%s] %s = %r must be a whole number" % (path, section, name, value))
            values[name] = float(value)
        spec[section] = values
    return spec
