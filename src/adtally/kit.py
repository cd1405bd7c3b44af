"""Access to the IHP SG13G2 kit"""

import functools
import json
import os
from pathlib import Path
import re
import sys
import xml.etree.ElementTree as ElementTree

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(pdk_root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist; the kit {KIT} is not installed under PDK_ROOT")
    return path


def klayout_tech():
    return root() / "libs.tech" / "klayout" / "tech"


def stdcell():
    return root() / "libs.ref" / "sg13g2_stdcell"


def tech_lef():
    return stdcell() / "lef" / "sg13g2_tech.lef"


# OpenRCX rules of the OpenROAD flow's platform, under FLOW_HOME
RCX_RULES = Path("platforms") / KIT / "IHP_rcx_patterns.rules"


def rcx_rules():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise KitError(f"FLOW_HOME is not set; it must name the OpenROAD flow folder that holds "
                       f"{RCX_RULES}")
    path = Path(flow_home) / RCX_RULES
    if not path.is_file():
        raise KitError(f"{path} does not exist; FLOW_HOME must name the OpenROAD flow folder "
                       f"that holds {RCX_RULES}")
    return path


@functools.cache
def layers():
    """Layer name and purpose, such as 'Metal1.pin', to GDS layer and datatype"""
    path = klayout_tech() / "sg13g2.lyp"
    table = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name] = (int(layer), int(datatype))
    if "Metal1.drawing" not in table:
        raise KitError(f"{path} names no Metal1.drawing layer")
    return table


def layer(name):
    try:
        return layers()[name]
    except KeyError:
        raise KitError(f"the kit's layer table has no {name}") from None


@functools.cache
def rules():
    """DRC rule values in um, keyed as in the kit's deck (M1_b, Cnt_f)"""
    path = klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    with open(path) as handle:
        return json.load(handle)["drc_rules"]


@functools.cache
def devices():
    """Lower-case names of the subcircuits in the kit's ngspice models, such as npn13g2"""
    folder = root() / "libs.tech" / "ngspice" / "models"
    names = set()
    for path in sorted(folder.glob("*.lib")):
        found = re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"),
                           re.M | re.I)
        names.update(name.lower() for name in found)
    if "npn13g2" not in names:
        raise KitError(f"the kit's ngspice models in {folder} define no npn13G2")
    return frozenset(names)


def rule_nm(name):
    try:
        return round(float(rules()[name]) * 1000)
    except KeyError:
        raise KitError(f"the kit's DRC deck has no rule {name}") from None


def main(argv=None):
    names = sys.argv[1:] if argv is None else argv
    if names != ["rcx-rules"]:
        print("usage: python -m adtally.kit rcx-rules", file=sys.stderr)
        return 2

    # print the rules' path, or stop with the reason it cannot be found
    try:
        print(rcx_rules())
    except KitError as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
