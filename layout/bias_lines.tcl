# pin to gate bar, um: {layer width x1 y1 x2 y2}, {via from to x y side}
set bias_lines {
  VB_CS {
    {metal4 4 -3 34 234 34}
    {via 2 4 234 34 3.8}
    {metal2 2 234 34 234 31.075}
  }
  VG_CG {
    {metal5 4 -3 34 211.5 34}
    {metal5 6 211.5 33 257.5 33}
    {via 2 5 260.5 33.5 3}
    {metal2 3 260.5 33.5 260.5 30.825}
  }
  VB_BLD {
    {metal6 4 -3 34 244 34}
    {metal6 3.9 244 34 244 38.6}
    {via 4 6 244 38.6 3}
    {metal4 4 244 38.6 287.5 38.6}
    {via 3 4 287.5 38.6 2.5}
    {metal3 2.5 287.5 38.6 287.5 33.6}
    {via 2 3 287.5 33.6 2.5}
    {metal2 2.5 287.5 33.6 287.5 32.825}
  }
}
