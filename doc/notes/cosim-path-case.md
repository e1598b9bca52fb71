# d_cosim path in the model's own decks

The model bench writes its own decks, and the first CI run of it hung. Its clone sat under a folder with capital letters (/tmp/ci.eU3I), and ngspice lowers the case of the path in d_cosim's sim_args, so Icarus could not open build/seq.vvp. The two transistor conversions and the reset run then waited on the sequencer for good, while the logic bench's own reset run went on with the sequencer's outputs stuck at 0 and read -0.59 V on C_int, which its bench then refused.

signoff's own decks never met it, because signoff links the image into each run folder and names it there. The model bench now does the same: every sim_args path under the project is linked into the run folder under a lower-case name. A log that holds Icarus's "Unable to open input file" fails the run, and every ngspice and vvp run stops after 20 minutes, so a hung simulation fails instead of holding CI. The model and logic benches then gave the same figures from a copy of the project under /tmp/CaseTest as from /work/main (`signoff sim signoff/oleslope.toml model --corner tt` and `... logic --corner tt`).
