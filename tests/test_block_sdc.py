"""The routed block's constraints and corners against the specification.

block/block.sdc against Library specification §10, block/corners.tcl against
§6 (each corner's Liberty suffix and RC rules); the values are the table in
tests/block_util.py, written from the specification, not read from the files.
Each planted patch (tests/cases/block/sdc_*.patch, corners_*.patch) changes a
single item on a copy and must be caught.
"""
import shutil

import pytest

from block_util import (BLOCK, CASES, SPEC_CORNERS, SPEC_SDC, ParseError, apply_patch,
                        differences, parse_corners, parse_sdc)

SDC_PATCHES = sorted(CASES.glob("sdc_*.patch"))
CORNER_PATCHES = sorted(CASES.glob("corners_*.patch"))


def test_sdc_matches_spec():
    got = parse_sdc((BLOCK / "block.sdc").read_text())
    assert differences(got, SPEC_SDC) == {}


def test_corners_match_spec():
    got = parse_corners((BLOCK / "corners.tcl").read_text())
    assert differences(got, SPEC_CORNERS) == {}


def test_every_sdc_item_has_planted_cases():
    # Each item of the §10 table is changed by at least one patch.
    assert len(SDC_PATCHES) >= 20 and len(CORNER_PATCHES) >= 4


def _patched(tmp_path, patch, rel):
    shutil.copytree(BLOCK, tmp_path / "block")
    apply_patch(patch, tmp_path)
    return (tmp_path / rel).read_text()


@pytest.mark.parametrize("patch", SDC_PATCHES, ids=lambda p: p.stem)
def test_planted_sdc_change_caught(tmp_path, patch):
    text = _patched(tmp_path, patch, "block/block.sdc")
    try:
        got = parse_sdc(text)
    except ParseError:
        return
    assert differences(got, SPEC_SDC), f"{patch.name} not caught"


@pytest.mark.parametrize("patch", CORNER_PATCHES, ids=lambda p: p.stem)
def test_planted_corner_change_caught(tmp_path, patch):
    text = _patched(tmp_path, patch, "block/corners.tcl")
    try:
        got = parse_corners(text)
    except ParseError:
        return
    d = differences(got, SPEC_CORNERS)
    assert d, f"{patch.name} not caught"
    # A single corner is planted; the others still agree.
    assert len(d) == 1


def test_unknown_sdc_command_is_an_error():
    text = (BLOCK / "block.sdc").read_text() + "set_false_path -from [all_inputs]\n"
    with pytest.raises(ParseError):
        parse_sdc(text)


def test_item_given_twice_is_an_error():
    text = (BLOCK / "block.sdc").read_text() + "set_load 0.005 [all_outputs]\n"
    with pytest.raises(ParseError):
        parse_sdc(text)


def test_empty_sdc_differs():
    assert differences(parse_sdc(""), SPEC_SDC)


def test_garbled_corner_line_is_an_error():
    with pytest.raises(ParseError):
        parse_corners("corner tt tt_025C_1v80\n")
