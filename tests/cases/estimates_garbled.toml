[switch]
instances = 16
fingers = 7
finger_width = 2.0
finger_pitch = 0.51 0.52
instance_pitch = [4.10
