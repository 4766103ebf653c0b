<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Pitail: a temp folder of its own for this KLayout, before the kit's library loads</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>true</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text>
# Runs early at KLayout's start with this folder's parent (pitail/pcell) on KLAYOUT_PATH, before
# any ordinary autorun macro, so before the kit's own (libs.tech/klayout/tech/pymacros/autorun.lym)
# loads its device library: with no TMPDIR (or the system's /tmp), this KLayout gets a temp folder
# of its own, removed at exit. The kit's loader writes fixed-name files into the temp folder, and
# KLayouts started together would otherwise delete each other's (kitdev.private_tempdir).
import os
import sys

_pitail_pcell = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if _pitail_pcell not in sys.path:
    sys.path.insert(0, _pitail_pcell)
try:
    import kitdev
    kitdev.private_tempdir(at_start=True)
except Exception as _e:  # never stop KLayout's start
    sys.stderr.write(f"Pitail: no private temp folder: {_e}\n")
</text>
</klayout-macro>
