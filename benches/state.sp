* Static phase word from .param state, through 1 kohm
vp0 p0s 0 {vddd*(floor(state/1)%2)}
vp1 p1s 0 {vddd*(floor(state/2)%2)}
vp2 p2s 0 {vddd*(floor(state/4)%2)}
vp3 p3s 0 {vddd*(floor(state/8)%2)}
vp4 p4s 0 {vddd*(floor(state/16)%2)}
rp0 p0s p0 1k
rp1 p1s p1 1k
rp2 p2s p2 1k
rp3 p3s p3 1k
rp4 p4s p4 1k
