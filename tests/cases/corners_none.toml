# A limits file with no corners
kind = "analog"
kit = "nokit"
