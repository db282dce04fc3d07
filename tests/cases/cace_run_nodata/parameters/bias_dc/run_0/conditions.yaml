corner: ss
vdd: '1.055'
iterations: '0'
seed: '12345'
