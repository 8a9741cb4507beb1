#!/usr/bin/env python3
"""Bench trim_range (cell lagaz_comp, every corner): placeholder while designing."""
