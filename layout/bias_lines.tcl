# pin to gate bar, um: {layer width x1 y1 x2 y2}, {via from to x y side}
set bias_lines {
  VB_CS {
    {metal4 4 -3 34 234 34}
    {via 2 4 234 34 3.8}
    {metal2 2 234 34 234 31.075}
  }
  VG_CG {
    {metal5 4 -3 34 250 34}
    {metal5 2 250 34 250 35}
    {metal5 2 250 35 264 35}
    {via 2 5 264 35 2}
    {metal2 2 264 35 264 30.825}
  }
  VB_BLD {
    {metal6 4 -3 34 250 34}
    {metal6 2 250 34 250 35}
    {metal6 2 250 35 270 35}
    {metal6 2 270 35 270 34}
    {metal6 4 270 34 305.5 34}
    {via 2 6 305.5 34 3}
    {metal2 2 305.5 34 305.5 32.825}
  }
}
