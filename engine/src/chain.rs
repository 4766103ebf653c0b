//! Chains of cells (placeholder until the chain is drawn).
use crate::cell::Cell;
use crate::kit::KitAbstracts;
use crate::spec::Spec;

pub fn build(_spec: &Spec, _kit: &KitAbstracts, _cell: &Cell, _stages: usize, _swap: Option<usize>, _name: &str) -> Result<Cell, String> {
    Err("chain: not drawn yet".into())
}
