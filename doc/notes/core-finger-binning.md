# Core figures moved when the schematic took the drawn fingers

The core was first drawn from a schematic with one device a transistor (XMP1 at W 16 um, XM6 at W 80 um and so on), and LVS matched, because it merges parallel fingers. The extracted core then gave a reference line change of 1.49% at ss_cold and -40 C, against 1.34% from that schematic. The PDK's models are binned by finger width, so a 16 um device and four 4 um fingers of the same total width are different models. The schematic now lists every drawn finger, and gives the same figures as the extraction (1.4895% on both, `signoff sim signoff/oleslope_core.toml reference --corner tt,ss_cold,ff_hot`, with and without `--schematic`).

The narrower fingers moved other figures too. The 1 um XMN3 sets the OTA's sink currents, and a narrow device carries less current per um of width than a wide one. XM7 as one 20 um device drew 26.4 uA from XMN3's 0.99 uA, and as eight 2.5 um fingers it draws 22.2 uA, so gm2 fell from 279 to 248 uS at tt (operating points of the rz bench's schematic at tt, before and after). The phase margin at ff_hot fell from 59.6 to 58.3 degrees and rz_gm2 from 1.35 to 1.25, and every row still holds (the spec check of `signoff run signoff/oleslope.toml`).

Both were mended at the cause. The bias mirror's XMP1 to XMP3 are now drawn in two 8 um fingers each, in the bin of the former single devices, which brings the line change back to 1.34% at ss_cold and -40 C, and from 1.76% to 1.31% at ss, 1.62 V and 125 C with low passives. XM7 is now eight fingers of 3.3 um, which draw 30.1 uA at tt, and the phase margin at ff_hot is 61.2 deg with gm2/gm1 at 5.1. XM7 fingers of 3.0, 3.1, 3.2 and 3.3 um gave 60.2, 60.6, 60.9 and 61.2 deg at ff_hot, and 3.3 um is the narrowest width that holds both 60 deg and five times gm1 there. Ten fingers of 2.5 um do not fit under the Miller capacitor. The OTA costs about 10 uA more at tt (one mid-scale conversion at tt, `signoff sim signoff/oleslope.toml conversion --corner tt --samples 0 --at vin_fs=0.5`, 62.7 uA before and 72.5 uA after with both changes).

The wider XM7 first left XM6 at five fingers, so XM6 ran above the current density of the mirror load XM3/XM4, and D2 sat 32 mV below D1 at tt. Through the first stage's gain that is a systematic input offset of -0.34 mV at tt and -0.47 mV at ss_cold, against -0.03 and -0.17 mV before, and the codes at 0.75 of full scale at tt and ss_cold read 193 for 192 (the spec check of `signoff run signoff/oleslope.toml`). XM6 is now seven fingers of 16 um, at the mirror load's density, and the offset is +0.003 mV at tt, -0.16 mV at ss_cold and +0.23 mV at ff_hot (OUT less INP of the rz bench's open follower at its operating point). The codes read 192 again, and the phase margin at ff_hot is 61.5 deg with gm2/gm1 at 5.5.

