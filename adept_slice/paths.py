"""Where the project's files live (the checkout root and the committed views)."""
from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
REPORTS = ROOT / "reports"
CDL_DIR = ROOT / "cdl"
LEF = ROOT / "lef" / "adept_slice.lef"
LIB_DIR = ROOT / "lib"
VERILOG = ROOT / "verilog" / "adept_slice.v"
DOCS = ROOT / "docs" / "cells"
