# Guard rings: a p-tap ring, or an n-well ring with n-taps, optionally over deep n-well
