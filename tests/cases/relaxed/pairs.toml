# Pairs of targets for `wingspan relaxed`, each a strict target that sizes and a relaxed one that must size too
# with no more current than the strict sizing plus one grid step (design review finding V5).
#
# Each table is one pair. Its key names the block, the kit and the kind of relaxation, and becomes the folder
# build/relaxed/<key> and the pending key miss:sizing:relaxed:<key>. strict and relaxed are `wingspan size`
# arguments, run from the repository root. The two sides differ only in the figure that the kind relaxes:
# gbw lowers the GBW, load lowers CL, gain lowers the DC gain and pm lowers the phase margin.
# Most pairs use the command-line form, which sizes at every spec corner of the kit.

# Miller amplifier on SKY130, near blocks/miller_sky130.toml (2 pF, 10 MHz, 60 deg, 60 dB)

[miller_sky130_gbw]
block = "miller"
kit = "sky130"
kind = "gbw"
strict = "size miller --kit sky130 --cl 2p --gbw 10meg --pm 60 --gain 60 --cm 0.6"
relaxed = "size miller --kit sky130 --cl 2p --gbw 5meg --pm 60 --gain 60 --cm 0.6"

# The relaxed side is the target of the issue that found a heavy load at a low GBW refused
[miller_sky130_load]
block = "miller"
kit = "sky130"
kind = "load"
strict = "size miller --kit sky130 --cl 30p --gbw 2meg --pm 65 --gain 75 --cm 0.6"
relaxed = "size miller --kit sky130 --cl 20p --gbw 2meg --pm 65 --gain 75 --cm 0.6"

[miller_sky130_load_3p]
block = "miller"
kit = "sky130"
kind = "load"
strict = "size miller --kit sky130 --cl 3p --gbw 10meg --pm 60 --gain 60 --cm 0.6"
relaxed = "size miller --kit sky130 --cl 2p --gbw 10meg --pm 60 --gain 60 --cm 0.6"

[miller_sky130_gain]
block = "miller"
kit = "sky130"
kind = "gain"
strict = "size miller --kit sky130 --cl 2p --gbw 10meg --pm 60 --gain 60 --cm 0.6"
relaxed = "size miller --kit sky130 --cl 2p --gbw 10meg --pm 60 --gain 50 --cm 0.6"

[miller_sky130_pm]
block = "miller"
kit = "sky130"
kind = "pm"
strict = "size miller --kit sky130 --cl 2p --gbw 10meg --pm 65 --gain 60 --cm 0.6"
relaxed = "size miller --kit sky130 --cl 2p --gbw 10meg --pm 60 --gain 60 --cm 0.6"

# Miller amplifier on SG13G2, near blocks/miller_sg13g2.toml (1 pF, 20 MHz, 60 deg, 50 dB)

[miller_sg13g2_gbw]
block = "miller"
kit = "sg13g2"
kind = "gbw"
strict = "size miller --kit sg13g2 --cl 1p --gbw 20meg --pm 60 --gain 50 --cm 0.7"
relaxed = "size miller --kit sg13g2 --cl 1p --gbw 10meg --pm 60 --gain 50 --cm 0.7"

[miller_sg13g2_load]
block = "miller"
kit = "sg13g2"
kind = "load"
strict = "size miller --kit sg13g2 --cl 2p --gbw 20meg --pm 60 --gain 50 --cm 0.7"
relaxed = "size miller --kit sg13g2 --cl 1p --gbw 20meg --pm 60 --gain 50 --cm 0.7"

[miller_sg13g2_gain]
block = "miller"
kit = "sg13g2"
kind = "gain"
strict = "size miller --kit sg13g2 --cl 1p --gbw 20meg --pm 60 --gain 50 --cm 0.7"
relaxed = "size miller --kit sg13g2 --cl 1p --gbw 20meg --pm 60 --gain 40 --cm 0.7"

[miller_sg13g2_pm]
block = "miller"
kit = "sg13g2"
kind = "pm"
strict = "size miller --kit sg13g2 --cl 1p --gbw 20meg --pm 65 --gain 50 --cm 0.7"
relaxed = "size miller --kit sg13g2 --cl 1p --gbw 20meg --pm 60 --gain 50 --cm 0.7"

# Folded-cascode OTA on SKY130, near blocks/folded_cascode_sky130.toml (5 pF, 20 MHz, 65 deg, 65 dB)

[folded_cascode_sky130_gbw]
block = "folded_cascode"
kit = "sky130"
kind = "gbw"
strict = "size folded-cascode --kit sky130 --cl 5p --gbw 20meg --pm 65 --gain 65 --cm 0.6"
relaxed = "size folded-cascode --kit sky130 --cl 5p --gbw 10meg --pm 65 --gain 65 --cm 0.6"

[folded_cascode_sky130_load]
block = "folded_cascode"
kit = "sky130"
kind = "load"
strict = "size folded-cascode --kit sky130 --cl 5p --gbw 20meg --pm 65 --gain 65 --cm 0.6"
relaxed = "size folded-cascode --kit sky130 --cl 2p --gbw 20meg --pm 65 --gain 65 --cm 0.6"

[folded_cascode_sky130_gain]
block = "folded_cascode"
kit = "sky130"
kind = "gain"
strict = "size folded-cascode --kit sky130 --cl 5p --gbw 20meg --pm 65 --gain 65 --cm 0.6"
relaxed = "size folded-cascode --kit sky130 --cl 5p --gbw 20meg --pm 65 --gain 60 --cm 0.6"

[folded_cascode_sky130_pm]
block = "folded_cascode"
kit = "sky130"
kind = "pm"
strict = "size folded-cascode --kit sky130 --cl 5p --gbw 20meg --pm 70 --gain 65 --cm 0.6"
relaxed = "size folded-cascode --kit sky130 --cl 5p --gbw 20meg --pm 65 --gain 65 --cm 0.6"

# Folded-cascode OTA on SG13G2, from blocks/folded_cascode_sg13g2.toml (2 pF, 50 MHz, 65 deg, 50 dB). These pairs
# start from the block file, because the command line cannot set the headroom, and at its default of 50 mV the OTA
# does not fit the 1.2 V supply at any GBW. The file asks for 25 mV.

# The issue case: the block file sizes, and the same file at a lower GBW must size too
[folded_cascode_sg13g2_gbw]
block = "folded_cascode"
kit = "sg13g2"
kind = "gbw"
strict = "size folded-cascode --targets blocks/folded_cascode_sg13g2.toml"
relaxed = "size folded-cascode --targets blocks/folded_cascode_sg13g2.toml --gbw 20meg"

[folded_cascode_sg13g2_load]
block = "folded_cascode"
kit = "sg13g2"
kind = "load"
strict = "size folded-cascode --targets blocks/folded_cascode_sg13g2.toml"
relaxed = "size folded-cascode --targets blocks/folded_cascode_sg13g2.toml --cl 1p"

[folded_cascode_sg13g2_gain]
block = "folded_cascode"
kit = "sg13g2"
kind = "gain"
strict = "size folded-cascode --targets blocks/folded_cascode_sg13g2.toml"
relaxed = "size folded-cascode --targets blocks/folded_cascode_sg13g2.toml --gain 45"

[folded_cascode_sg13g2_pm]
block = "folded_cascode"
kit = "sg13g2"
kind = "pm"
strict = "size folded-cascode --targets blocks/folded_cascode_sg13g2.toml"
relaxed = "size folded-cascode --targets blocks/folded_cascode_sg13g2.toml --pm 60"
