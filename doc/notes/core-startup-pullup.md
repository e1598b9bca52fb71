# Start-up pull-up and the ss model check

A single pfet_01v8 of W 0.42 um and L 20 um was first used as the always-on start-up pull-up. At the ss corner ngspice stops on a fatal BSIM4 parameter check (Pclm negative) for that bin, so the whole deck fails. The pull-up is now three pfet_01v8 of L 15 um in series, which pass the check at every corner and draw about 0.15 to 0.35 uA over the supply range.
