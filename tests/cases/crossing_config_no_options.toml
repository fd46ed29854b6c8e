[library]
cells = ["pfd"]

[spice]
osdi = ["bsimcmg.osdi"]
