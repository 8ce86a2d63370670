"""Blocks built from the library: the ORFS platform, place and route, merged-GDS sign-off.

In: the library's views (LEF, Liberty, GDS, CDL) and a structural or RTL design. Out: a routed
block under build/block/, its merged GDS signed off (DRC, LVS), timing, and reports/block.md.
"""
