# arete-vco: design notes

Each design failure met while building the VCO: what failed, its cause, its fix.
Each figure names the run that made it (a make target or a `signoff sim` call,
with its corner); recorded results lie under `runs/`.
