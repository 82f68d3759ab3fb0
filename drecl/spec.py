# ------------------------------------------------------------------------------
# spec.py : cell specification loader
# ------------------------------------------------------------------------------
import os
import re
from pathlib import Path
from typing import Annotated, Literal, NamedTuple

import yaml
from pydantic import (AfterValidator, BaseModel, ConfigDict, Field, ValidationError, ValidationInfo,
                      field_validator, model_validator)
from pydantic_core import PydanticCustomError

from drecl import kit


class SpecError(Exception):
    def __init__(self, message: str):
        # keys and file names may hold line breaks of their own
        super().__init__(" ".join(message.splitlines()))


# ------------------------------------------------------------------------------
# limits and choices
# ------------------------------------------------------------------------------
class Limits(NamedTuple):
    low:  float
    high: float
    unit: str


LIMITS = {
    "supply_v":                     Limits(3.135,                      3.465,      "V"),
    "stack_levels":                 Limits(0,                          2,          ""),
    "tail_ma":                      Limits(0.25,                       4.0,        "mA"),
    "load.swing_mv":                Limits(150,                        450,        "mV"),
    "emitter_follower.current_ma":  Limits(0.25,                       4.0,        "mA"),
    "npn_nx.tail":                  Limits(kit.NX_MIN,                 kit.NX_MAX, ""),
    "npn_nx.pair":                  Limits(kit.NX_MIN,                 kit.NX_MAX, ""),
    "npn_nx.follower":              Limits(kit.NX_MIN,                 kit.NX_MAX, ""),
    "hardening.pair_spacing_um":    Limits(kit.PAIR_SPACING_MIN_UM,    20,         "um"),
    "hardening.storage_spacing_um": Limits(kit.STORAGE_SPACING_MIN_UM, 40,         "um"),
    "stages.tail_ma":               Limits(0.25,                       4.0,        "mA"),
    "stages.nx":                    Limits(kit.NX_MIN,                 kit.NX_MAX, ""),
}

STACK_LEVELS = {
    "buffer":        1,
    "mux2":          2,
    "latch":         2,
    "div2":          2,
    "bias":          1,
    "level_shifter": 1,
    "and2":          2,
    "xor2":          2,
    "dff":           2,
    "termination":   0,
    "edge":          0,
}

TOPOLOGIES   = tuple(STACK_LEVELS)

# The stages of each topology with tails, by role, in the order a stage list gives them: a logic or
# storage stack, or a one-level output stage. A cell that lists no stages runs every one at tail_ma with
# npn_nx's tail and pair devices.
ROLES = ("logic", "storage", "output")
STAGE_ROLES = {
    "buffer": ("logic",),
    "mux2":   ("logic", "output"),
    "latch":  ("storage", "output"),
    "div2":   ("storage", "output"),
    "bias":   (),
}
RESISTORS    = ("rppd", "rsil")
REQUIRED     = ("required",)
NAME_PATTERN = r"^drecl_[a-z0-9_]+$"

CHOICES = {
    "topology":              TOPOLOGIES,
    "load.resistor":         RESISTORS,
    "hardening.ring":        REQUIRED,
    "hardening.orientation": REQUIRED,
    "stages.role":           ROLES,
}


def _within(key: str):
    return Field(ge=LIMITS[key].low, le=LIMITS[key].high)


def _kit_nx(nx: int) -> int:
    return kit.check_nx(nx, "npn_nx")


Nx = Annotated[int, AfterValidator(_kit_nx)]


# ------------------------------------------------------------------------------
# models
# ------------------------------------------------------------------------------
class _Strict(BaseModel):
    model_config = ConfigDict(frozen=True, extra="forbid", strict=True)


class Load(_Strict):
    resistor: Literal[RESISTORS]
    swing_mv: Annotated[float, _within("load.swing_mv")]


class EmitterFollower(_Strict):
    enabled:    bool
    current_ma: Annotated[float, _within("emitter_follower.current_ma")]


class NpnNx(_Strict):
    tail:     Nx
    pair:     Nx
    follower: Nx


class Stage(_Strict):
    role:    Literal[ROLES]
    tail_ma: Annotated[float, _within("stages.tail_ma")]
    nx:      Nx


class Hardening(_Strict):
    ring:               Literal[REQUIRED]
    pair_spacing_um:    Annotated[float, _within("hardening.pair_spacing_um")]
    storage_spacing_um: Annotated[float, _within("hardening.storage_spacing_um")]
    orientation:        Literal[REQUIRED]


class CellSpec(_Strict):
    name:             Annotated[str, Field(pattern=NAME_PATTERN)]
    topology:         Literal[TOPOLOGIES]
    supply_v:         Annotated[float, _within("supply_v")]
    stack_levels:     Annotated[int, _within("stack_levels")]
    tail_ma:          Annotated[float, _within("tail_ma")]
    load:             Load
    emitter_follower: EmitterFollower
    npn_nx:           NpnNx
    hardening:        Hardening
    stages:           list[Stage] | None = None

    @field_validator("name")
    @classmethod
    def _name_is_stem(cls, name: str, info: ValidationInfo) -> str:
        stem = (info.context or {}).get("stem")
        if stem is not None and name != stem:
            raise PydanticCustomError("stem_mismatch", "name differs from the file's stem", {"stem": stem})
        return name

    @field_validator("stack_levels")
    @classmethod
    def _levels_fit_topology(cls, levels: int, info: ValidationInfo) -> int:
        topology = info.data.get("topology")
        if topology is not None and levels != STACK_LEVELS[topology]:
            raise PydanticCustomError("stack_mismatch", "stack_levels disagrees with topology",
                                      {"topology": topology, "levels": STACK_LEVELS[topology]})
        return levels


    @model_validator(mode="after")
    def _stages_fit_topology(self):
        if self.stages is None:
            return self
        roles = STAGE_ROLES.get(self.topology)
        given = tuple(stage.role for stage in self.stages)
        if roles is None or given != roles:
            needed = ", ".join(roles) if roles else "none"
            raise PydanticCustomError("stage_roles", "stages disagree with topology",
                                      {"topology": self.topology, "roles": needed, "given": ", ".join(given)})
        return self

    def stage(self, role: str) -> Stage:
        """The tail current and Nx of one stage, from the stage list or from tail_ma and npn_nx."""
        if role not in STAGE_ROLES.get(self.topology, ()):
            raise SpecError(f"{self.name}: topology {self.topology} has no {role} stage")
        if self.stages is None:
            return Stage(role=role, tail_ma=self.tail_ma, nx=self.npn_nx.pair)
        return next(stage for stage in self.stages if stage.role == role)

    def for_stage(self, role: str) -> "CellSpec":
        """The specification as one stage sees it: its own tail current, and its Nx for pair and tail."""
        stage = self.stage(role)
        if self.stages is None:
            return self
        nx = self.npn_nx.model_copy(update={"pair": stage.nx, "tail": stage.nx})
        return self.model_copy(update={"tail_ma": stage.tail_ma, "npn_nx": nx})


# ------------------------------------------------------------------------------
# YAML reading
# ------------------------------------------------------------------------------
class _DuplicateKey(Exception):
    def __init__(self, mapping: yaml.MappingNode, key, first_line: int, second_line: int):
        super().__init__(key)
        self.mapping     = mapping
        self.key         = key
        self.first_line  = first_line
        self.second_line = second_line


class UniqueKeyLoader(yaml.SafeLoader):
    def construct_mapping(self, node, deep=False):
        if isinstance(node, yaml.MappingNode):
            self._refuse_duplicates(node)
        return super().construct_mapping(node, deep)

    def _refuse_duplicates(self, node: yaml.MappingNode):
        seen = {}
        for key_node, _ in node.value:
            if key_node.tag == "tag:yaml.org,2002:merge":
                continue
            key  = self.construct_object(key_node, deep=True)
            line = key_node.start_mark.line + 1
            try:
                duplicate = key in seen
            except TypeError:
                # an unhashable key is left for SafeLoader to refuse
                continue
            if duplicate:
                raise _DuplicateKey(node, key, seen[key], line)
            seen[key] = line


def _node_at(root, path: tuple):
    node = root
    for part in path:
        if not isinstance(node, yaml.MappingNode):
            return None
        node = next((value for key, value in node.value if key.value == part), None)
    return node


def _path_to(root, target, path: tuple = ()):
    if root is target:
        return path
    if isinstance(root, yaml.MappingNode):
        children = [(key.value, value) for key, value in root.value]
    elif isinstance(root, yaml.SequenceNode):
        children = list(enumerate(root.value))
    else:
        return None
    for part, value in children:
        found = _path_to(value, target, path + (part,))
        if found is not None:
            return found
    return None


def _one_line(text: str) -> str:
    return " ".join(str(text).split())


def _read(path: Path, where: str):
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise SpecError(f"{where}: file not found") from None
    except OSError as error:
        raise SpecError(f"{where}: cannot be read: {_one_line(error.strerror or error)}") from None

    try:
        loader = UniqueKeyLoader(content)
        root   = loader.get_single_node()
        data   = loader.construct_document(root) if root is not None else None
    except _DuplicateKey as error:
        key = ".".join(str(part) for part in (_path_to(root, error.mapping) or ()) + (error.key,))
        raise SpecError(f"{where}: {key}: key given twice "
                        f"(lines {error.first_line} and {error.second_line})") from None
    except yaml.MarkedYAMLError as error:
        mark    = error.problem_mark or error.context_mark
        line    = f" at line {mark.line + 1}" if mark else ""
        problem = ", ".join(part for part in (error.context, error.problem) if part)
        raise SpecError(f"{where}: not valid YAML{line}: {_one_line(problem)}") from None
    except yaml.YAMLError as error:
        raise SpecError(f"{where}: not valid YAML: {_one_line(error)}") from None
    return root, data


# ------------------------------------------------------------------------------
# error messages
# ------------------------------------------------------------------------------
def _model_at(path: tuple):
    model = CellSpec
    for part in path:
        model = Stage if isinstance(part, int) else model.model_fields[part].annotation
    return model


def _keys_of(model) -> str:
    return ", ".join(model.model_fields)


def _shown(value, node) -> str:
    raw = node.value if isinstance(node, yaml.ScalarNode) else None
    if isinstance(value, bool):
        return f"{raw or str(value).lower()} (a YAML boolean)"
    if value is None:
        return "an empty value"
    if isinstance(value, str):
        return repr(value)
    if isinstance(value, list):
        return "a list"
    if isinstance(value, dict):
        return "a mapping"
    return _one_line(raw if raw else value)


def _range(key: str) -> str:
    limits = LIMITS[key]
    unit   = f" ({limits.unit})" if limits.unit else ""
    return f"{limits.low} to {limits.high}{unit}"


def _explain(error: dict, root) -> str:
    path = tuple(error["loc"])
    key  = ".".join(str(part) for part in path)
    kind = error["type"]
    # a list entry's key, as the limits and choices name it
    rule = re.sub(r"\.\d+(?=\.|$)", "", key)
    got  = _shown(error["input"], _node_at(root, path))

    # keys
    if kind == "missing":
        parent = ".".join(path[:-1])
        return f"{parent + ': ' if parent else ''}missing key {path[-1]}"
    if kind == "extra_forbidden":
        return f"{key}: unknown key; allowed keys are {_keys_of(_model_at(path[:-1]))}"
    if kind == "invalid_key":
        parent = _node_at(root, path[:-1])
        raw    = next((k.value for k, _ in parent.value if k.tag != "tag:yaml.org,2002:str"), path[-1])
        where  = ".".join(path[:-1])
        return (f"{where + ': ' if where else ''}key {raw} is not a name; "
                f"allowed keys are {_keys_of(_model_at(path[:-1]))}")
    if kind == "model_type":
        return f"{key}: expected a mapping with keys {_keys_of(_model_at(path))}, got {got}"

    # values
    if kind == "stem_mismatch":
        return f"{key}: {got} must equal the file's stem {error['ctx']['stem']!r}"
    if kind == "stage_roles":
        ctx = error["ctx"]
        return (f"stages: roles {ctx['given'] or 'none'} disagree with topology {ctx['topology']}, "
                f"which needs {ctx['roles']}")
    if kind == "stack_mismatch":
        ctx = error["ctx"]
        return f"{key}: {got} disagrees with topology {ctx['topology']}, which needs {ctx['levels']}"
    if kind in ("string_type", "string_pattern_mismatch"):
        return f"{key}: expected a name matching {NAME_PATTERN}, got {got}"
    if kind == "literal_error" and len(CHOICES[rule]) == 1:
        return f"{key}: expected {CHOICES[rule][0]} (the only choice), got {got}"
    if kind == "literal_error":
        return f"{key}: expected one of {', '.join(CHOICES[rule])}, got {got}"
    if kind == "bool_type":
        return f"{key}: expected true or false, got {got}"
    if kind == "int_type":
        limits = LIMITS[rule]
        return f"{key}: expected a whole number from {limits.low} to {limits.high}, got {got}"
    if kind == "float_type":
        limits = LIMITS[rule]
        return f"{key}: expected a number in {limits.unit} from {limits.low} to {limits.high}, got {got}"
    if kind in ("tuple_type", "list_type"):
        return f"{key}: expected a list of stages, each with keys {_keys_of(Stage)}, got {got}"
    if rule in LIMITS:
        return f"{key}: {got} is outside the allowed range {_range(rule)}"
    return f"{key}: {_one_line(error['msg'])}, got {got}"


# ------------------------------------------------------------------------------
# loading
# ------------------------------------------------------------------------------
def load_spec(path: str | os.PathLike) -> CellSpec:
    where      = str(path)
    path       = Path(path)
    root, data = _read(path, where)

    if data is None:
        raise SpecError(f"{where}: file is empty; expected a mapping with keys {_keys_of(CellSpec)}")
    if not isinstance(data, dict):
        raise SpecError(f"{where}: top level is {_shown(data, root)}; "
                        f"expected a mapping with keys {_keys_of(CellSpec)}")

    try:
        return CellSpec.model_validate(data, context={"stem": path.stem})
    except ValidationError as error:
        raise SpecError(f"{where}: {_explain(error.errors()[0], root)}") from None
