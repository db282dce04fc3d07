corner: tt
vdd: '1.2'
iterations: '0'
seed: '12345'
