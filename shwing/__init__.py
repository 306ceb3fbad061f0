"""Shwing: a cell library and layout QA layer for IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
VIEWS_DIR = ROOT / "views"
BUILD_DIR = ROOT / "build"
