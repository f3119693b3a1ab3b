"""The copy of the core in the common-mode loop bench follows cells/ladder_core.sp."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# copy nets that are ports or the break in the core
RENAMED = {"inp": "inp", "inn": "inn", "n3p": "outp", "n3n": "outn", "vrail": "vrail",
           "b2p": "n2p", "b2n": "n2n"}


def transconductors(path, prefix):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.lower().split()
        if fields and fields[0].startswith(prefix) and fields[-1].startswith("transconductor"):
            found[fields[0]] = fields[1:]
    return found


def core_net(net):
    if net == "0":
        return "vss"
    assert net.startswith("copy_"), net
    name = net.removeprefix("copy_")
    return RENAMED.get(name, name)


def test_copy_holds_every_transconductor_of_the_core():
    core = transconductors(ROOT / "cells" / "ladder_core.sp", "x")
    copy = transconductors(ROOT / "benches" / "cm_loop.sp", "xcopy_")
    assert len(core) == 7
    assert sorted("x" + name.removeprefix("xcopy_") for name in copy) == sorted(core)

    for name, fields in copy.items():
        original = core["x" + name.removeprefix("xcopy_")]
        assert fields[-1] == original[-1], name
        assert [core_net(net) for net in fields[:-1]] == original[:-1], name


def test_only_xg21_is_broken():
    copy = transconductors(ROOT / "benches" / "cm_loop.sp", "xcopy_")
    broken = sorted(name for name, fields in copy.items()
                    if any(net in ("copy_b2p", "copy_b2n") for net in fields))
    assert broken == ["xcopy_g21"]
    assert copy["xcopy_g21"][:2] == ["copy_b2p", "copy_b2n"]
